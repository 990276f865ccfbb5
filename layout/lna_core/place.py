import os
import re
import sys
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
SIZES = Path(os.environ.get("SIZES", "design/lna_core.sizes.tcl"))
DEVICE_DIR = Path(os.environ.get("DEVICE_DIR", "build/layout/lna_core"))
OUTPUT = Path(os.environ.get("OUTPUT", "build/gds/lna_core.gds"))
TOP = "lna_core"
PORTS = ["RFIN", "S1", "D1", "S2", "D2", "RFOUT", "VDD", "VSS"]

MOS = ["M1", "M2", "M3", "M4"]
RESISTORS = ["Rref1", "Rref2", "Rb1", "Rb2", "Rout"]
CAPACITORS = ["Cin", "C1", "Cc", "C2", "Cb2", "C3", "Cm", "Cdec"]

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
GRID = 5  # nm


class LayoutError(Exception):
    pass


# KIT LAYERS
def kit_layers(path):
    text = path.read_text()
    found = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)[^<]*</source>", text):
        layer, datatype = source.split("/")
        found[name] = (int(layer), int(datatype))
    return found


class Cut:
    def __init__(self, name, size, space, below, above):
        self.name = name
        self.size = size      # um
        self.space = space    # um, the array spacing
        self.below = below    # enclosure by the metal below, um
        self.above = above    # enclosure by the metal above, um


# Via2..Via4 take the 0.29 um array spacing in both directions, and every enclosure is
# drawn as an endcap so that no via needs its orientation checked.
CUTS = [
    Cut("Via1", 0.19, 0.29, 0.05, 0.05),
    Cut("Via2", 0.19, 0.29, 0.05, 0.05),
    Cut("Via3", 0.19, 0.29, 0.05, 0.05),
    Cut("Via4", 0.19, 0.29, 0.05, 0.05),
    Cut("TopVia1", 0.42, 0.42, 0.10, 0.42),
    Cut("TopVia2", 0.90, 1.06, 0.50, 0.50),
]


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


def box(x0, y0, x1, y1):
    return db.Box(nm(min(x0, x1)), nm(min(y0, y1)), nm(max(x0, x1)), nm(max(y0, y1)))


def um(value):
    return value / 1000.0


# SIZES
def read_sizes(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error.strerror}") from None
    sizes = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = re.fullmatch(r"set\s+sizes\((\w+),(\w+)\)\s+(\S+)", line)
        if not match:
            raise LayoutError(f"{path}:{number}: not a size: {line}")
        sizes[match[1], match[2]] = match[3]
    return sizes


def count(sizes, name, key):
    value = sizes.get((name, key))
    if value is None or not re.fullmatch(r"\d+", value) or int(value) < 1:
        raise LayoutError(f"size {name},{key} = {value!r} is not a whole number of at least 1")
    return int(value)


# DRAWING
class Canvas:
    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.index = {name: layout.layer(*layers[f"{name}.drawing"]) for name in METALS + [cut.name for cut in CUTS]}
        self.text = {name: layout.layer(*layers[f"{name}.text"]) for name in METALS}

    def rect(self, layer, shape):
        self.cell.shapes(self.index[layer]).insert(shape)
        return shape

    def cuts(self, cut, area, side=None, space=None):
        """An array of cut.name centred in area (db.Box, nm), spaced by cut.space or space (um). side (um)
        overrides the enclosure across a strip that is narrower than it is long."""
        size, pitch = nm(cut.size), nm(cut.size + (cut.space if space is None else space))
        margin = nm(max(cut.below, cut.above))
        across = nm(side) if side is not None else margin
        columns = (area.width() - 2 * (across if area.width() < area.height() else margin) - size) // pitch + 1
        rows = (area.height() - 2 * (across if area.height() < area.width() else margin) - size) // pitch + 1
        if columns < 1 or rows < 1:
            raise LayoutError(f"no room for {cut.name} in {area} ({um(area.width())} x {um(area.height())} um)")
        x0 = area.left + (area.width() - (columns - 1) * pitch - size) // 2 // GRID * GRID
        y0 = area.bottom + (area.height() - (rows - 1) * pitch - size) // 2 // GRID * GRID
        for column in range(columns):
            for row in range(rows):
                x, y = x0 + column * pitch, y0 + row * pitch
                self.rect(cut.name, db.Box(x, y, x + size, y + size))

    def stack(self, area, low, high):
        """Metal on every layer from low to high over area, with the cuts between them."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last + 1):
            self.rect(METALS[level], area)
        for level in range(first, last):
            self.cuts(CUTS[level], area)
        return area

    def wire(self, layer, points, width):
        """A Manhattan path through points (um), width um wide, with square ends."""
        half = width / 2
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if x0 != x1 and y0 != y1:
                raise LayoutError(f"{layer} wire from {(x0, y0)} to {(x1, y1)} is not Manhattan")
            self.rect(layer, box(min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.text[layer]).insert(db.Text(text, nm(x), nm(y)))


# DEVICES
class Device:
    """A device cell placed in the top cell. Geometry is kept in the cell's own frame (nm)."""

    def __init__(self, layout, layers, cell):
        self.layout = layout
        self.layers = layers
        self.cell = cell
        self.name = cell.name
        self.trans = db.Trans()
        self.texts = []
        for index in layout.layer_indexes():
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    self.texts.append((shape.text.string, shape.text.x, shape.text.y))
        # Magic's pin labels would name nets inside the block; the top cell's labels are the only ones kept.
        for index in layout.layer_indexes():
            texts = [shape for shape in cell.shapes(index).each() if shape.is_text()]
            for shape in texts:
                cell.shapes(index).erase(shape)

    def region(self, layer):
        return db.Region(self.cell.shapes(self.layout.layer(*self.layers[f"{layer}.drawing"]))).merged()

    def local_bbox(self):
        return self.cell.bbox()

    def place(self, top, left_um, bottom_um, mirror=False, flip=False):
        """Place the cell with the lower-left corner of its bounding box at (left, bottom), mirrored
        left to right or flipped upside down if asked."""
        frame = self.local_bbox()
        if mirror:
            self.trans = db.Trans(db.Trans.M90, 0, 0)
        elif flip:
            self.trans = db.Trans(db.Trans.M0, 0, 0)
        else:
            self.trans = db.Trans()
        moved = self.trans * frame
        self.trans = db.Trans(nm(left_um) - moved.left, nm(bottom_um) - moved.bottom) * self.trans
        top.insert(db.CellInstArray(self.cell.cell_index(), self.trans))
        return self

    def g(self, shape):
        """A local box in the top cell's frame."""
        return self.trans * shape

    @property
    def bbox(self):
        return self.g(self.local_bbox())

    @property
    def left(self):
        return um(self.bbox.left)

    @property
    def right(self):
        return um(self.bbox.right)

    @property
    def bottom(self):
        return um(self.bbox.bottom)

    @property
    def top(self):
        return um(self.bbox.top)

    @property
    def width(self):
        return um(self.local_bbox().width())

    @property
    def height(self):
        return um(self.local_bbox().height())


class Transistor(Device):
    """An sg13_lv_nmos from Magic: vertical fingers with short Metal2 pads, drains at the top and
    sources at the bottom, one Metal1 gate strap below the fingers, and a p-tap ring."""

    def __init__(self, layout, layers, cell, sizes):
        super().__init__(layout, layers, cell)
        metal1, metal2 = self.region("Metal1"), self.region("Metal2")
        active = self.region("Activ")
        tap = [text for text in self.texts if text[0] == "B"]
        if not tap:
            raise LayoutError(f"{self.name}: no guard ring label")
        ring_point = db.Point(tap[0][1], tap[0][2])
        ring = [polygon for polygon in active.each() if polygon.bbox().contains(ring_point) and polygon.holes()]
        if not ring:
            raise LayoutError(f"{self.name}: no active ring under the guard ring label")
        ring = max(ring, key=lambda polygon: polygon.bbox().area())
        self.ring = ring.bbox()
        hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
        inner = [polygon.bbox() for polygon in active.each() if polygon.bbox() != self.ring]
        if not inner:
            raise LayoutError(f"{self.name}: no channel inside the guard ring")
        inner = min(inner, key=lambda shape: shape.area())
        # The ring's metal covers only its contacts, and the tie lands on the piece along the east side.
        east = [polygon.bbox() for polygon in metal1.each()
                if polygon.bbox().right > inner.right and polygon.bbox().height() > inner.height()]
        if not east:
            raise LayoutError(f"{self.name}: no Metal1 on the east side of the guard ring")
        self.ring_east = max(east, key=lambda shape: shape.right)
        self.fingers = sorted(
            (polygon.bbox() for polygon in metal2.each()
             if polygon.bbox().bottom >= inner.bottom and polygon.bbox().top <= inner.top),
            key=lambda shape: shape.left)
        self.gates = [polygon.bbox() for polygon in metal1.each()
                      if polygon.bbox().top < inner.bottom and polygon.bbox().bottom > hole.bottom]
        self.via1 = [polygon.bbox() for polygon in self.region("Via1").each()]
        fingers = count(sizes, self.name, "ng")
        if len(self.fingers) != fingers + 1:
            raise LayoutError(f"{self.name}: {len(self.fingers)} source/drain strips for {fingers} fingers")
        if not self.gates:
            raise LayoutError(f"{self.name}: no gate strap found below the fingers")
        # Magic starts with a drain on the left and alternates.
        self.drains = self.fingers[0::2]
        self.sources = self.fingers[1::2]
        if any(pad.center().y < inner.center().y for pad in self.drains) or \
                any(pad.center().y > inner.center().y for pad in self.sources):
            raise LayoutError(f"{self.name}: drain pads are not all above the source pads")

    def hook_up(self, canvas, bus_height, bus_gap, bus_top, gate_top, gate_width, gate_gap, taps=None, feed=False):
        """Strap sources to a bus below and drains to a bus above, bring the gate strap out on the
        left and tie the guard ring on the right. taps names, for S and D, the end of the bus
        ('west', 'centre' or 'east') where a square of the bus is stacked up to TopMetal2.
        Returns the boxes (nm, top frame) to route to: the tap, or the whole bus."""
        ring = self.ring
        gap = nm(bus_gap)
        taps = taps or {}

        # SOURCE AND DRAIN STRIPS
        buses = {}
        for kind, strips, direction in (("S", self.sources, -1), ("D", self.drains, 1)):
            left = min(strip.left for strip in strips)
            right = max(strip.right for strip in strips)
            centre = (left + right) // 2
            half = max((right - left) // 2, nm(bus_height) // 2)
            if direction < 0:
                bus = db.Box(centre - half, ring.bottom - gap - nm(bus_height), centre + half, ring.bottom - gap)
            else:
                bus = db.Box(centre - half, ring.top + gap, centre + half, ring.top + gap + nm(bus_height))
            # Outside the ring only every other strip is left, so the strips widen there.
            wide = min(nm(0.6), min((b.left - a.left for a, b in zip(strips, strips[1:])), default=nm(1.0)) - nm(0.42))
            for strip in strips:
                middle = (strip.left + strip.right) // 2
                # The contacts cover only the middle of the finger, so Magic leaves the Via1 at the
                # pad's far end short of Metal1 (V1.c, V1.c1).
                vias = [via for via in self.via1 if strip.contains(via.center())]
                if not vias:
                    raise LayoutError(f"{self.name}: no Via1 under the pad at {strip}")
                cover = vias[0]
                for via in vias[1:]:
                    cover = cover + via
                canvas.rect("Metal1", self.g(cover.enlarged(nm(0.01), nm(0.05))))
                # A pad under 0.144 um2 (M2.d) is lengthened away from the channel, under its stripe.
                if um(strip.width()) * um(strip.height()) < 0.15:
                    length = nm(0.15 / um(strip.width()))
                    if direction < 0:
                        strip = db.Box(strip.left, strip.top - length, strip.right, strip.top)
                    else:
                        strip = db.Box(strip.left, strip.bottom, strip.right, strip.bottom + length)
                    canvas.rect("Metal2", self.g(strip))
                # One column of Via2 may take the 0.22 um spacing (V2.b1 asks 0.29 only in arrays).
                canvas.cuts(CUTS[1], self.g(strip), side=0.005, space=0.22)
                if direction < 0:
                    stripe = db.Box(strip.left, bus.top, strip.right, strip.top)
                    tail = db.Box(middle - wide // 2, bus.top, middle + wide // 2, ring.bottom)
                else:
                    stripe = db.Box(strip.left, strip.bottom, strip.right, bus.bottom)
                    tail = db.Box(middle - wide // 2, ring.top, middle + wide // 2, bus.bottom)
                canvas.rect("Metal3", self.g(stripe))
                if wide > strip.width() and tail.height() > 0:
                    canvas.rect("Metal3", self.g(tail))
            canvas.stack(self.g(bus), "Metal3", bus_top)
            buses[kind] = self.g(bus)
            if kind in taps:
                # Three squares long, for two TopVia2 and a dozen TopVia1 where one square held
                # one TopVia2 (1.1 ohm) and four TopVia1.
                side = min(3 * nm(bus_height), bus.width())
                start = {"west": bus.left, "centre": bus.center().x - side // 2, "east": bus.right - side}[taps[kind]]
                tap = db.Box(start, bus.bottom, start + side, bus.top)
                canvas.stack(self.g(tap), bus_top, "TopMetal2")
                buses[kind] = self.g(tap)

        # GATE
        # The gate strap is Metal1 only, so a Via1 at its west end takes it over the ring on Metal2.
        strap = self.gates[0]
        for other in self.gates[1:]:
            strap = strap + other
        middle = (strap.bottom + strap.top) // 2
        landing = db.Box(strap.left - nm(0.24), middle - nm(0.145), strap.left + nm(0.05), middle + nm(0.145))
        connector = db.Box(ring.left - nm(gate_gap) - nm(gate_width), landing.bottom, ring.left - nm(gate_gap), landing.top)
        half = nm(gate_width) // 2
        gate = db.Box(connector.left, middle - half, connector.right, middle + half)

        if feed:
            # The generator's 0.16 um Metal1 strap and a single Via1 put about 20 ohm in series with
            # the gate. A Metal2 strap over its whole length with a Via1 every 0.48 um, a 1 um
            # connector and full via arrays up the gate stack take most of it out. The Metal2 stays
            # 0.21 um (M2.b) below the source pads, taken as lengthened for M2.d.
            feed_metal1 = db.Box(landing.left, landing.bottom, strap.right, landing.top)
            canvas.rect("Metal1", self.g(feed_metal1))
            canvas.cuts(CUTS[0], self.g(feed_metal1))
            lowest = [min(pad.bottom, pad.top - nm(0.15 / um(pad.width()))) for pad in self.sources]
            ceiling = min([landing.top] + [bottom - nm(0.21) for bottom in lowest])
            if ceiling - landing.bottom < nm(0.2) or ceiling < middle + nm(CUTS[0].size / 2 + 0.005):
                raise LayoutError(f"{self.name}: no room for the Metal2 gate strap below the source pads")
            # Below the strap the Metal2 runs on over the ring, whose metal is Metal1 alone.
            canvas.rect("Metal2", self.g(db.Box(landing.left, ring.bottom, strap.right, ceiling)))
            canvas.rect("Metal2", self.g(db.Box(connector.left, min(ring.bottom - nm(0.5), ceiling - nm(1.0)),
                                                landing.right, ceiling)))
            canvas.stack(self.g(gate), "Metal2", gate_top)
        else:
            canvas.rect("Metal1", self.g(landing))
            canvas.cuts(CUTS[0], self.g(landing))
            canvas.rect("Metal2", self.g(db.Box(connector.left, landing.bottom, landing.right, landing.top)))
            if METALS.index(gate_top) >= METALS.index("TopMetal1"):
                # A column just wide enough for one TopVia1 keeps the lower gate metal small.
                side = nm(CUTS[4].size + 2 * CUTS[4].above + 0.04) // 2
                centre = gate.center()
                column = db.Box(centre.x - side, middle - side, centre.x + side, middle + side)
                canvas.stack(self.g(column), "Metal2", "Metal5")
                canvas.cuts(CUTS[4], self.g(column))
                canvas.stack(self.g(gate), "TopMetal1", gate_top)
            else:
                canvas.stack(self.g(gate), "Metal2", gate_top)
        buses["G"] = self.g(gate)

        # GUARD RING TIE
        east = self.ring_east
        level = (ring.bottom + ring.top) // 2
        tie = db.Box(ring.right + nm(0.4), level - nm(0.6), ring.right + nm(1.6), level + nm(0.6))
        canvas.rect("Metal1", self.g(db.Box(east.left, tie.bottom, tie.right, tie.top)))
        canvas.stack(self.g(tie), "Metal1", "Metal4")
        buses["B"] = self.g(tie)
        return buses


class Resistor(Device):
    """An rppd from Magic, drawn vertically, with its two heads on Metal2."""

    def __init__(self, layout, layers, cell, sizes):
        super().__init__(layout, layers, cell)
        poly = self.region("GatPoly").bbox()
        grow = nm(0.18)
        extblock = layout.layer(*layers["EXTBlock.drawing"])
        cell.shapes(extblock).insert(poly.enlarged(grow, grow))
        metal2 = self.region("Metal2")
        heads = sorted((polygon.bbox() for polygon in metal2.each()), key=lambda shape: shape.bottom)
        if len(heads) != 2:
            raise LayoutError(f"{self.name}: {len(heads)} Metal2 heads")
        self.heads = heads

    def terminal(self, canvas, end, high):
        """A pad over the lower ('bottom') or upper ('top') head, stacked up to high."""
        head = self.heads[0] if end == "bottom" else self.heads[1]
        centre = head.center()
        pad = db.Box(centre.x - nm(0.45), centre.y - nm(0.45), centre.x + nm(0.45), centre.y + nm(0.45))
        canvas.stack(self.g(pad), "Metal2", high)
        return self.g(pad)


class Capacitor(Device):
    """A cap_cmim array from Magic: plates on TopMetal1 over MIM, and beside each column a TopMetal1
    strip that brings the bottom plate (Metal5) up."""

    def __init__(self, layout, layers, cell, sizes):
        super().__init__(layout, layers, cell)
        mim = self.region("MIM")
        self.units = [polygon.bbox() for polygon in mim.each()]
        units = count(sizes, self.name, "m")
        if len(self.units) != units:
            raise LayoutError(f"{self.name}: {len(self.units)} MIM units drawn for m = {units}")
        topmetal1 = self.region("TopMetal1")
        self.plate_region = topmetal1.interacting(mim)
        self.plates = [polygon.bbox() for polygon in self.plate_region.each()]
        self.strips = [polygon.bbox() for polygon in topmetal1.not_interacting(mim).each()]
        self.metal5 = [polygon.bbox() for polygon in self.region("Metal5").each()]
        self.pads = []
        if not self.strips:
            raise LayoutError(f"{self.name}: no bottom-plate strip")

    def units_global(self):
        return sorted((self.g(unit) for unit in self.units), key=lambda shape: (shape.bottom, shape.left))

    def plates_global(self):
        return sorted((self.g(plate) for plate in self.plates), key=lambda shape: shape.left)

    def strips_global(self):
        return sorted((self.g(strip) for strip in self.strips), key=lambda shape: shape.left)

    def first_unit(self, side):
        """The unit of the bottom row at the west or east end."""
        row = [unit for unit in self.units_global() if unit.bottom == self.units_global()[0].bottom]
        return min(row, key=lambda unit: unit.left) if side == "west" else max(row, key=lambda unit: unit.right)

    def last_unit(self, side):
        """The unit of the top row at the west or east end."""
        row = [unit for unit in self.units_global() if unit.top == self.units_global()[-1].top]
        return min(row, key=lambda unit: unit.left) if side == "west" else max(row, key=lambda unit: unit.right)

    def join_rows(self, canvas):
        """Metal5 across the gaps between the rows' bottom plates, so that a column's bottom plate
        is one sheet and not joined through its 1.64 um TopMetal1 strip alone."""
        for first in self.metal5:
            for second in self.metal5:
                if second.bottom > first.top and second.bottom - first.top < nm(3.0):
                    left, right = max(first.left, second.left), min(first.right, second.right)
                    if right > left:
                        canvas.rect("Metal5", self.g(db.Box(left, first.top, right, second.bottom)))

    def metal5_global(self):
        return [self.g(shape) for shape in self.metal5]

    def bridge(self, canvas, other):
        """Metal5 from the east column's bottom plates to the west edge of other, a Capacitor to
        the east or a box (nm), over the height that both share."""
        mine = self.metal5_global()
        east = max(shape.right for shape in mine)
        bottom, top = min(shape.bottom for shape in mine), max(shape.top for shape in mine)
        if isinstance(other, Capacitor):
            theirs = other.metal5_global()
            west = min(shape.left for shape in theirs)
            bottom = max(bottom, min(shape.bottom for shape in theirs))
            top = min(top, max(shape.top for shape in theirs))
        else:
            west = other.left + nm(1.0)
            bottom, top = max(bottom, other.bottom), min(top, other.top)
        if west <= east or top <= bottom:
            raise LayoutError(f"{self.name}: nothing to bridge to on Metal5")
        canvas.rect("Metal5", db.Box(east - nm(0.5), bottom, west, top))

    def ground(self, canvas, rail_top_um):
        """Bottom plates and bottom-plate strips straight down to the VSS rail (a cap whose bottom
        plate is VSS)."""
        for shape in self.metal5_global():
            canvas.rect("Metal5", db.Box(shape.left, nm(rail_top_um) - nm(0.5), shape.right, shape.bottom + nm(0.5)))
        for strip in self.strips_global():
            canvas.rect("TopMetal1", db.Box(strip.left, nm(rail_top_um) - nm(0.5), strip.right, strip.bottom + nm(0.5)))

    def join_columns(self, canvas):
        """Metal5 across the gaps between the columns' bottom plates; the plates meet on TopMetal2 (join_plates)."""
        for first in self.metal5:
            for second in self.metal5:
                if second.left > first.right and second.left - first.right < nm(3.0):
                    bottom, top = max(first.bottom, second.bottom), min(first.top, second.top)
                    if top > bottom:
                        canvas.rect("Metal5", self.g(db.Box(first.right, bottom, second.left, top)))

    def plate_pad(self, canvas, x_um, y_um, size=None):
        """TopVia2 on a top plate at (x, y), with a TopMetal2 pad. The pad must lie on a plate.
        A pad that overlaps one drawn before shares its vias, which would otherwise break TV2.b."""
        size = size or PLATE
        pad = box(x_um - size / 2, y_um - size / 2, x_um + size / 2, y_um + size / 2)
        if (db.Region(self.trans.inverted() * pad) - self.plate_region).count():
            raise LayoutError(f"{self.name}: the pad at ({x_um:.2f}, {y_um:.2f}) is not on a top plate")
        canvas.rect("TopMetal2", pad)
        if not any(pad.overlaps(other) for other in self.pads):
            canvas.cuts(CUTS[5], pad)
        self.pads.append(pad)
        return pad

    def corner_pad(self, canvas, side, y_um=None):
        """A plate pad in the bottom row, near the west or east edge, at y (default: low in the unit)."""
        unit = self.first_unit(side)
        for size in (PLATE, PAD):
            inset = 0.2 + size / 2 + 0.3
            if unit.width() >= nm(2 * inset) and unit.height() >= nm(2 * inset):
                x = um(unit.left) + inset if side == "west" else um(unit.right) - inset
                low, high = um(unit.bottom) + inset, um(unit.top) - inset
                y = low if y_um is None else min(max(y_um, low), high)
                return self.plate_pad(canvas, x, y, size)

        # A plate too small for TopVia2 is brought out on a TopMetal1 tab, as the generator's own
        # straps between rows are, to a landing 0.7 um clear of the MIM (MIM.e asks 0.6).
        strips = self.strips_global()
        if any((strip.center().x < unit.center().x) == (side == "west") and abs(strip.center().x - unit.center().x) < nm(60)
               for strip in strips if strip.bottom < unit.top and strip.top > unit.bottom):
            raise LayoutError(f"{self.name}: no room for a plate tab on the {side} side")
        half = nm(0.82)
        y = unit.center().y
        if side == "west":
            landing = db.Box(unit.left - nm(0.7 + PAD), y - nm(PAD / 2), unit.left - nm(0.7), y + nm(PAD / 2))
            tab = db.Box(landing.right - nm(0.1), y - half, unit.left + nm(0.7), y + half)
        else:
            landing = db.Box(unit.right + nm(0.7), y - nm(PAD / 2), unit.right + nm(0.7 + PAD), y + nm(PAD / 2))
            tab = db.Box(unit.right - nm(0.7), y - half, landing.left + nm(0.1), y + half)
        canvas.rect("TopMetal1", tab)
        canvas.rect("TopMetal1", landing)
        canvas.rect("TopMetal2", landing)
        canvas.cuts(CUTS[5], landing)
        self.pads.append(landing)
        return landing

    def column_units(self, strip):
        near = min(self.units_global(), key=lambda unit: min(abs(unit.left - strip.right), abs(unit.right - strip.left)))
        return [unit for unit in self.units_global() if unit.left == near.left]

    def strip_pad(self, canvas, side, y_um, length=None):
        """TopVia2 on the west or east strip, widened away from its column, with a TopMetal2 pad
        length um long (default PAD)."""
        length = length or PAD
        strip = self.strips_global()[0 if side == "west" else -1]
        units = self.column_units(strip)
        outward = 1 if strip.center().x > units[0].center().x else -1
        y = min(max(nm(y_um), strip.bottom + nm(length / 2)), strip.top - nm(length / 2))
        widened = nm(0.6)
        if outward > 0:
            metal = db.Box(strip.left, y - nm(length / 2), strip.right + widened, y + nm(length / 2))
        else:
            metal = db.Box(strip.left - widened, y - nm(length / 2), strip.right, y + nm(length / 2))
        canvas.rect("TopMetal1", metal)
        canvas.rect("TopMetal2", metal)
        canvas.cuts(CUTS[5], metal)
        return metal

    def bottom_tap(self, canvas, side="east"):
        """Via4 under the strip side of a column's bottom plates, joined on Metal4. Returns the Metal4 box."""
        strip = self.strips_global()[0 if side == "west" else -1]
        units = self.column_units(strip)
        east = strip.center().x > units[0].center().x
        if east:
            x0, x1 = units[0].right + nm(0.6), strip.right
        else:
            x0, x1 = strip.left, units[0].left - nm(0.6)
        areas = []
        for plate in (self.g(shape) for shape in self.metal5):
            if plate.left < x1 and plate.right > x0 and plate.top > strip.bottom and plate.bottom < strip.top:
                area = db.Box(max(x0, plate.left + nm(0.05)), plate.bottom + nm(0.05),
                              min(x1, plate.right - nm(0.05)), plate.top - nm(0.05))
                canvas.rect("Metal4", area)
                canvas.cuts(CUTS[3], area)
                areas.append(area)
        if not areas:
            raise LayoutError(f"{self.name}: no Metal5 beside the {side} strip")
        whole = areas[0]
        for area in areas[1:]:
            whole = whole + area
        canvas.rect("Metal4", whole)
        return whole


def load_devices(layout, layers, sizes):
    devices = {}
    for name in MOS + RESISTORS + CAPACITORS:
        path = DEVICE_DIR / f"{name}.gds"
        if not path.exists():
            raise LayoutError(f"missing device cell {path}; run devices.tcl first")
        source = db.Layout()
        source.read(str(path))
        if not source.has_cell(name):
            raise LayoutError(f"{path} holds no cell {name}")
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        kind = Transistor if name in MOS else Resistor if name in RESISTORS else Capacitor
        devices[name] = kind(layout, layers, cell, sizes)
    return devices


def main():
    sizes = read_sizes(SIZES)
    named = {name for name, _ in sizes}
    if named != set(MOS + RESISTORS + CAPACITORS):
        raise LayoutError(f"the floorplan places {sorted(MOS + RESISTORS + CAPACITORS)}, the sizes name {sorted(named)}")
    layers = kit_layers(LAYER_PROPERTIES)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    canvas = Canvas(layout, top, layers)
    devices = load_devices(layout, layers, sizes)
    width, height = floorplan(canvas, top, devices)
    outline = top.bbox()
    if outline.left < 0 or outline.bottom < 0 or outline.right > nm(width) or outline.top > nm(height):
        raise LayoutError(f"the drawing {outline} leaves the {width:.1f} x {height:.1f} um outline")
    labelled = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    if labelled != set(PORTS):
        raise LayoutError(f"port labels {sorted(labelled)} differ from {PORTS}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(str(OUTPUT), options)
    print(f"place.py: wrote {OUTPUT}, {width:.1f} x {height:.1f} um")


# FLOORPLAN
EDGE = 2.0        # um, block edge to the first drawn shape
RF_WIDTH = 3.0    # um, TopMetal2 of the RF nets; TM2.bR starts at 5 um
PAD = 2.4         # um, side of a TopVia2 landing
SUPPLY = 6.0      # um, TopMetal2 from the VDD port to Cdec
PLATE = 4.4       # um, side of a TopMetal2 pad on a MIM plate, four TopVia2
GATE = 4.4        # um, side of the gate stack of M1
RF_BUS = 2.4      # um, height of the source and drain buses of M1 and M2
BUS_GAP = 0.6     # um, guard ring to bus
BIAS_BUS = 0.6    # um, the same for M3 and M4
BIAS_GAP = 0.6    # um
GATE_GAP = 2.2    # um, guard ring to gate stack; keeps the gate's TopMetal2 2 um from the buses
CLEAR = 4.0       # um, between unrelated caps and stacks
RAIL = 10.0       # um, height of the VSS rail along the bottom edge
TRUNK = 8.0       # um, width of the VSS trunk along the right edge


def floorplan(canvas, top, devices):
    """The RF path runs left to right along the bottom, the mirrors sit above M1 and M2 between the
    caps, and Cdec and Cb2 fill a band on top. Returns the outline (um)."""
    m1, m2, m3, m4 = (devices[name] for name in MOS)
    rref1, rref2, rb1, rb2, rout = (devices[name] for name in RESISTORS)
    cin, c1, cc, c2, cb2, c3, cm, cdec = (devices[name] for name in CAPACITORS)

    rail = (1.0, 1.0 + RAIL)  # VSS along the bottom edge, Metal4 to TopMetal1
    rail_y = sum(rail) / 2
    base = rail[1] + 3.0
    ring_half = max(um(device.ring.height()) for device in (m1, m2)) / 2
    centre_y = base + 1.0 + RF_BUS + BUS_GAP + ring_half
    source_y = centre_y - ring_half - BUS_GAP - RF_BUS / 2

    # RFIN AND Cin
    # Cin is mirrored so that its bottom-plate strip faces the left edge.
    cin.place(top, EDGE + 3.0, base, mirror=True)
    cin.join_columns(canvas)
    # Four TopVia2 in a row, where one would put 1.1 ohm ahead of the match.
    rfin = cin.strip_pad(canvas, "west", centre_y, length=8.0)
    rfin_y = um(rfin.center().y)
    canvas.wire("TopMetal2", [(RF_WIDTH / 2, rfin_y), (um(rfin.center().x), rfin_y)], RF_WIDTH)
    canvas.label("TopMetal2", "RFIN", 0.5, rfin_y)

    # M1 AND G1
    gate1_left = cin.right + 3.0
    m1.place(top, gate1_left + GATE + GATE_GAP + um(m1.ring.left - m1.local_bbox().left), centre_y - m1.height / 2)
    # The buses of M1 and M2 stop at Metal5 and rise to TopMetal2 only at their taps, and no
    # drain tap lies over a source tap.
    m1_pins = m1.hook_up(canvas, RF_BUS, BUS_GAP, "Metal5", "TopMetal2", GATE, GATE_GAP, taps={"S": "centre", "D": "east"},
                         feed=True)
    gate1 = m1_pins["G"]
    gate1_y = um(gate1.center().y)
    g1 = cin.corner_pad(canvas, "east", gate1_y)
    join_plates(canvas, cin)
    canvas.wire("TopMetal2", [(um(g1.center().x), um(g1.center().y)), (um(g1.center().x), gate1_y),
                              (um(gate1.center().x), gate1_y)], GATE)

    s1_x = um(m1_pins["S"].center().x)
    canvas.wire("TopMetal2", [(s1_x, RF_WIDTH / 2), (s1_x, source_y)], RF_WIDTH)
    canvas.label("TopMetal2", "S1", s1_x, 0.5)

    # D1, C1 AND Cc
    d1_x = m1.right + 3.0 + RF_WIDTH / 2
    drain1 = m1_pins["D"]
    canvas.wire("TopMetal2", [(um(drain1.center().x), um(drain1.center().y)), (d1_x, um(drain1.center().y))], RF_BUS)
    cc_left = d1_x + RF_WIDTH / 2 + 1.0
    c1.place(top, cc_left, base)
    c2.place(top, max(c1.right + CLEAR, cc_left + cc.width - c2.width), base, mirror=True)
    cc.place(top, cc_left, max(c1.top, c2.top) + 3.5)
    for cap in (c1, c2, cc):
        cap.join_columns(canvas)
    cc_pad = cc.corner_pad(canvas, "west")
    c1_pad = c1.corner_pad(canvas, "west", um(c1.first_unit("west").center().y))
    join_plates(canvas, cc)
    join_plates(canvas, c1)
    cc_y, c1_y = um(cc_pad.center().y), um(c1_pad.center().y)
    canvas.wire("TopMetal2", [(d1_x, RF_WIDTH / 2), (d1_x, max(cc_y, um(drain1.center().y)))], RF_WIDTH)
    canvas.wire("TopMetal2", [(d1_x, cc_y), (um(cc_pad.center().x), cc_y)], PAD)
    canvas.wire("TopMetal2", [(d1_x, c1_y), (um(c1_pad.center().x), c1_y)], PAD)
    canvas.label("TopMetal2", "D1", d1_x, 0.5)

    # S2: Cc's strip, C2's plate and M2's source bus
    s2_strip = cc.strip_pad(canvas, "east", cc_y, length=4.4)
    s2_x = max(um(s2_strip.right), c2.right) + 1.0 + RF_WIDTH / 2
    c2_pad = c2.corner_pad(canvas, "east", um(c2.first_unit("east").center().y))
    join_plates(canvas, c2)
    s2_y = um(s2_strip.center().y)
    canvas.wire("TopMetal2", [(um(s2_strip.center().x), s2_y), (s2_x, s2_y), (s2_x, RF_WIDTH / 2)], RF_WIDTH)
    # as tall as the pad, which leaves no notch between the pad and the line down (TM2.b)
    canvas.rect("TopMetal2", db.Box(s2_strip.left, s2_strip.bottom, nm(s2_x + RF_WIDTH / 2), s2_strip.top))
    canvas.wire("TopMetal2", [(um(c2_pad.center().x), um(c2_pad.center().y)), (s2_x, um(c2_pad.center().y))], PAD)
    canvas.label("TopMetal2", "S2", s2_x, 0.5)

    # M2
    # M2 is flipped, so that its drain bus lies below and D2 has a short way to the edge.
    gate2_left = s2_x + RF_WIDTH / 2 + 2.5
    m2.place(top, gate2_left + PAD + GATE_GAP + um(m2.ring.left - m2.local_bbox().left), centre_y - m2.height / 2,
             flip=True)
    m2_pins = m2.hook_up(canvas, RF_BUS, BUS_GAP, "Metal5", "Metal4", PAD, GATE_GAP, taps={"S": "west", "D": "east"},
                         feed=True)
    gate2 = m2_pins["G"]
    source2 = m2_pins["S"]
    canvas.wire("TopMetal2", [(s2_x, um(source2.center().y)), (um(source2.center().x), um(source2.center().y))], RF_BUS)

    # D2, C3, Cm AND RFOUT
    d2_x = m2.right + 3.0 + RF_WIDTH / 2
    drain2 = m2_pins["D"]
    drain2_y = um(drain2.center().y)
    canvas.wire("TopMetal2", [(um(drain2.center().x), drain2_y), (d2_x, drain2_y)], RF_BUS)
    c3.place(top, d2_x + RF_WIDTH / 2 + 1.0, base)
    c3.join_columns(canvas)
    c3_pad = c3.corner_pad(canvas, "west", um(c3.first_unit("west").center().y))
    join_plates(canvas, c3)
    c3_y = um(c3_pad.center().y)
    canvas.wire("TopMetal2", [(d2_x, RF_WIDTH / 2), (d2_x, max(c3_y, drain2_y))], RF_WIDTH)
    canvas.wire("TopMetal2", [(d2_x, c3_y), (um(c3_pad.center().x), c3_y)], PAD)
    canvas.label("TopMetal2", "D2", d2_x, 0.5)

    rfout = c3.strip_pad(canvas, "east", c3_y, length=6.4)
    # 1 um more than CLEAR keeps a tab landing on a small Cm plate 1.64 um (TM1.b) from C3's strip pad.
    cm.place(top, c3.right + CLEAR + 1.0, base)
    cm.join_columns(canvas)
    cm_pad = cm.corner_pad(canvas, "west", um(rfout.center().y))
    join_plates(canvas, cm)
    rfout_y = um(cm_pad.center().y)

    # BIAS FOR M1: Rb1, M3 and Rref1 above M1
    group1 = bias_group(canvas, top, rb1, m3, rref1, um(gate1.center().x), um(drain1.top) + 3.0)
    canvas.wire("Metal4", [(um(gate1.center().x), gate1_y), (um(gate1.center().x), um(group1["G"].center().y))], 0.9)

    # BIAS FOR M2: Rb2, M4 and Rref2 above M2, Cb2 reached on TopMetal2
    drop_y = um(source2.top) + 3.0 + PAD / 2
    x2 = um(gate2.center().x)
    g2_drop = canvas.stack(box(x2 - PAD / 2, drop_y - PAD / 2, x2 + PAD / 2, drop_y + PAD / 2), "Metal4", "TopMetal2")
    canvas.wire("Metal4", [(x2, um(gate2.center().y)), (x2, drop_y)], 0.9)
    group2 = bias_group(canvas, top, rb2, m4, rref2, x2, um(g2_drop.top) + 1.5)
    canvas.wire("Metal4", [(x2, drop_y), (x2, um(group2["G"].center().y))], 0.9)

    # VDD DROP above Rref1
    vdd = group1["VDD"]
    vdd_x = um(vdd.center().x)
    vdd_y = max(um(group1["VDD"].top), um(group2["VDD"].top)) + 2.5
    vdd_drop = canvas.stack(box(vdd_x - PAD / 2, vdd_y, vdd_x + PAD / 2, vdd_y + PAD), "Metal4", "TopMetal2")
    canvas.wire("Metal4", [(vdd_x, um(vdd.center().y)), (vdd_x, vdd_y + PAD / 2)], 0.9)
    x_ref2 = um(group2["VDD"].center().x)
    canvas.wire("Metal4", [(x_ref2, um(group2["VDD"].center().y)), (x_ref2, vdd_y + PAD / 2), (vdd_x, vdd_y + PAD / 2)], 0.9)

    # TOP BAND: Cdec on the left, Cb2 on the right
    # G2 climbs on the lower track and VDD on the upper one; VDD starts further left and ends
    # left of Cb2, so the two never cross whatever the widths.
    g2_track = max(cc.top, c3.top, cm.top, um(vdd_drop.top), um(group2["VDD"].top)) + 3.0 + RF_WIDTH / 2
    vdd_track = g2_track + RF_WIDTH + 2.5
    band = vdd_track + RF_WIDTH / 2 + CLEAR
    cdec.place(top, cin.right + CLEAR if band < cin.top + CLEAR else cin.left, band)
    cdec.join_columns(canvas)
    cb2.place(top, max(cdec.right + CLEAR, vdd_x + RF_WIDTH + 2.5), band)
    cb2.join_columns(canvas)

    for cap in (cin, cc, cdec, cb2):
        cap.join_rows(canvas)
    strap = join_plates(canvas, cdec, always=True)
    supply = join_plates(canvas, cdec, always=True, row="top")
    join_rows_on_top(canvas, cdec)
    strap_y = um(strap.center().y)
    vdd_top = min(max(vdd_x, um(strap.left) + PAD / 2), um(strap.right) - PAD / 2)
    canvas.wire("TopMetal2", [(vdd_x, um(vdd_drop.center().y)), (vdd_x, vdd_track), (vdd_top, vdd_track),
                              (vdd_top, strap_y)], RF_WIDTH)

    g2_strap = join_plates(canvas, cb2, always=True)
    g2_top = min(max(x2, um(g2_strap.left) + PAD / 2), um(g2_strap.right) - PAD / 2)
    margin = RF_WIDTH + 2.5
    if (min(x2, g2_top) - margin < vdd_x < max(x2, g2_top) + margin
            or min(vdd_x, vdd_top) - margin < g2_top < max(vdd_x, vdd_top) + margin):
        raise LayoutError("the G2 and VDD routes to the top band would cross")
    canvas.wire("TopMetal2", [(x2, drop_y), (x2, g2_track), (g2_top, g2_track),
                              (g2_top, um(g2_strap.center().y))], RF_WIDTH)

    # Rout: from the RFOUT line up to the VSS rail on the right edge
    rout_x = cm.right + 4.0
    canvas.stack(box(rout_x - PAD / 2, rfout_y - PAD / 2, rout_x + PAD / 2, rfout_y + PAD / 2), "Metal4", "TopMetal2")
    rout.place(top, rout_x - rout.width / 2, rfout_y + PAD / 2 + 1.5)
    rout_low = rout.terminal(canvas, "bottom", "Metal4")
    rout_high = rout.terminal(canvas, "top", "Metal4")
    canvas.wire("Metal4", [(rout_x, rfout_y), (rout_x, um(rout_low.center().y))], 0.9)

    trunk_left = max(rout_x + PAD / 2 + 4.5, cb2.right)
    width = trunk_left + TRUNK + 1.0
    height = max(cdec.top, cb2.top) + EDGE
    canvas.wire("TopMetal2", [(um(rfout.center().x), um(rfout.center().y)), (um(rfout.center().x), rfout_y),
                              (width - RF_WIDTH / 2, rfout_y)], RF_WIDTH)
    canvas.label("TopMetal2", "RFOUT", width - 0.5, rfout_y)
    # The supply enters at the top row of Cdec, and each column's plates are one TopMetal1 sheet.
    port_x = um(supply.center().x)
    canvas.wire("TopMetal2", [(port_x, um(supply.center().y)), (port_x, height - SUPPLY / 2)], SUPPLY)
    canvas.label("TopMetal2", "VDD", port_x, height - 0.5)

    # VSS
    # The tanks' currents return from Cdec to C1, C2 and Cm through VSS, so the rail, the trunk
    # and the bottom plates of the top band are wide stacks. A 2 um Metal4 rail put 15 to 21 ohm
    # between Cdec and the rest, and S21 at ss_hot fell from 16.9 to 9.8 dB with wire resistance.
    trunk_right = trunk_left + TRUNK
    band_top = max(cdec.top, cb2.top)
    canvas.stack(box(1.0, rail[0], trunk_left, rail[1]), "Metal4", "TopMetal1")
    canvas.stack(box(trunk_left, rail[0], trunk_right, band_top), "Metal4", "TopMetal1")
    canvas.stack(box(trunk_left, rfout_y + RF_WIDTH / 2 + 3.0, trunk_right, band_top), "TopMetal1", "TopMetal2")
    # The benches return the ports, Ls, L2 and the lead to the VSS pin, so it sits between C1 and
    # C2, where the tank currents of both stages meet the rail.
    canvas.label("Metal4", "VSS", (c1.right + c2.left) / 2, rail_y)
    right_x = (trunk_left + trunk_right) / 2
    cdec.bridge(canvas, cb2)
    cb2.bridge(canvas, box(trunk_left, rail[0], trunk_right, band_top))
    for cap in (c1, c2, cm):
        cap.ground(canvas, rail[1])
    for cap, side in ((c1, "east"), (c2, "west"), (cm, "east")):
        tap = cap.bottom_tap(canvas, side)
        x = um(tap.center().x)
        canvas.wire("Metal4", [(x, rail_y), (x, um(tap.center().y))], 1.0)
    canvas.wire("Metal4", [(rout_x, um(rout_high.center().y)), (right_x, um(rout_high.center().y))], 0.9)
    # Each mirror's VSS comes down a spine beside its amplifier device, moved clear of the group if need be.
    for pins, group in ((m1_pins, group1), (m2_pins, group2)):
        tie = pins["B"]
        spine = max(um(tie.center().x), group["right"] + 1.5)
        source = group["VSS"]
        canvas.wire("Metal4", [(spine, rail_y), (spine, um(source.center().y)), (um(source.center().x), um(source.center().y))], 2.0)
        canvas.wire("Metal4", [(um(tie.center().x), um(tie.center().y)), (spine, um(tie.center().y))], 1.2)
    return width, height


def bias_group(canvas, top, low, mos, reference, x_um, bottom_um):
    """A diode-connected mirror device between its bias resistor (low) and its reference resistor.
    Returns the pads left to route, G (the low resistor's far end), VDD and VSS, all on Metal4,
    and the group's right edge (um)."""
    gate_gap, gate_width = 1.0, 0.8
    frame = mos.local_bbox()
    connector = um(mos.ring.left - frame.left) - gate_gap - gate_width
    bus_centre = um(mos.ring.top - frame.bottom) + BIAS_GAP + BIAS_BUS / 2
    # The mirror device hangs below the node, its source bus and VSS wire lowest of all;
    # a short low resistor is lifted so that they stay above bottom.
    reach = um(mos.ring.top - mos.ring.bottom) + 2 * BIAS_GAP + 1.5 * BIAS_BUS + 0.6
    node_offset = um(low.heads[1].center().y - low.local_bbox().bottom)
    low.place(top, x_um - low.width / 2, max(bottom_um, bottom_um + reach - node_offset))
    gate_end = low.terminal(canvas, "bottom", "Metal4")
    middle = low.terminal(canvas, "top", "Metal3")
    node_y = um(middle.center().y)
    mos.place(top, low.right + 2.0 - connector, node_y - bus_centre)
    pins = mos.hook_up(canvas, BIAS_BUS, BIAS_GAP, "Metal3", "Metal3", gate_width, gate_gap)

    head_offset = um(reference.heads[0].center().y - reference.local_bbox().bottom)
    reference.place(top, um(pins["B"].right) + 2.0, node_y - head_offset)
    foot = reference.terminal(canvas, "bottom", "Metal3")
    head = reference.terminal(canvas, "top", "Metal4")

    canvas.wire("Metal3", [(um(middle.center().x), node_y), (um(foot.center().x), node_y)], 0.6)
    gate = pins["G"]
    canvas.wire("Metal3", [(um(gate.center().x), um(gate.center().y)), (um(gate.center().x), node_y)], 0.6)

    source = canvas.stack(pins["S"], "Metal3", "Metal4")
    source_y = um(source.center().y)
    tie = pins["B"]
    canvas.wire("Metal4", [(um(tie.center().x), um(tie.center().y)), (um(tie.center().x), source_y),
                           (um(source.center().x), source_y)], 0.6)
    right = max(reference.right, um(head.right), um(tie.right))
    return {"G": gate_end, "VDD": head, "VSS": source, "right": right}


def join_plates(canvas, cap, always=False, row="bottom"):
    """Columns of a MIM array meet on TopMetal2 through a pad on each plate of the bottom (or top)
    row. Returns the strap."""
    plates = cap.plates_global()
    if len(plates) < 2 and not always:
        return None
    row = cap.first_unit("west") if row == "bottom" else cap.last_unit("west")
    y = um(row.center().y)
    pads = [cap.plate_pad(canvas, um(plate.center().x), y) for plate in plates]
    ends = [um(pads[0].center().x), um(pads[-1].center().x)]
    canvas.wire("TopMetal2", [(min(ends), y), (max(ends), y)], PAD)
    return box(min(ends) - PAD / 2, y - PAD / 2, max(ends) + PAD / 2, y + PAD / 2)


def join_rows_on_top(canvas, cap):
    """A pad on every unit and a TopMetal2 spine up each column, so that every row of the array is
    fed alike and not through the generator's straps between rows."""
    for plate in cap.plates_global():
        x = um(plate.center().x)
        units = [unit for unit in cap.units_global() if unit.left < plate.center().x < unit.right]
        centres = sorted(um(unit.center().y) for unit in units)
        for y in centres:
            cap.plate_pad(canvas, x, y)
        canvas.wire("TopMetal2", [(x, centres[0]), (x, centres[-1])], PLATE)


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        print(f"place.py: {error}", file=sys.stderr)
        sys.exit(1)
