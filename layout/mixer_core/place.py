import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from lna_core.place import (CUTS, LAYER_PROPERTIES, PAD, Canvas, Capacitor, LayoutError, Resistor,  # noqa: E402
                            Transistor, box, count, join_plates, kit_layers, nm, read_sizes, um)

SIZES = Path(os.environ.get("SIZES", "design/mixer_core.sizes.tcl"))
DEVICE_DIR = Path(os.environ.get("DEVICE_DIR", "build/layout/mixer_core"))
OUTPUT = Path(os.environ.get("OUTPUT", "build/gds/mixer_core.gds"))
TOP = "mixer_core"
PORTS = ["RF", "LOP", "LON", "IFP", "IFN", "VDD", "VSS"]

MOS = ["M1", "M2"]
RESISTORS = ["Rg1", "Rg2", "Rtop", "Rbot"]
CAPACITORS = ["Crf", "Clo1", "Clo2", "Cbias"]

# FLOORPLAN
EDGE = 2.0        # um, block edge to the first drawn shape
LINE = 3.0        # um, TopMetal2 of the RF, LO and IF lines
GATE = 4.4        # um, side of a switch's gate stack
GATE_GAP = 2.2    # um, guard ring to gate stack
BUS = 2.4         # um, height of a switch's source and drain buses
BUS_GAP = 0.6     # um, guard ring to bus
INNER = 3.0       # um, axis to the inner side of each guard ring; the ring ties and the VSS spine sit between
CLEAR = 4.0       # um, between unrelated caps, stacks and lines
SPINE = 2.0       # um, width of the Metal4 VSS spine on the axis
BIAS = 0.6        # um, Metal3 of the VB bar
SUPPLY = 1.0      # um, Metal4 of VDD and of the divider's foot
DIVIDER = 4.0     # um, axis to the centres of Rtop and Rbot
HEAD = 0.45       # um, half the side of a resistor terminal pad
SPLIT = 1.0       # um, between the bottom plates of the two halves of Crf


class FramedTop:
    """The top cell as a device sees it from its side of the axis: every instance goes in through frame."""

    def __init__(self, cell, frame):
        self.cell = cell
        self.frame = frame

    def insert(self, array):
        return self.cell.insert(db.CellInstArray(array.cell_index, self.frame * array.trans))


class FramedCanvas(Canvas):
    """A canvas that draws through frame, so that one side's code draws either side of the axis."""

    def __init__(self, layout, cell, layers, frame):
        super().__init__(layout, cell, layers)
        self.frame = frame

    def rect(self, layer, shape):
        self.cell.shapes(self.index[layer]).insert(self.frame * shape)
        return shape

    def label(self, layer, text, x, y):
        point = self.frame * db.Point(nm(x), nm(y))
        self.cell.shapes(self.text[layer]).insert(db.Text(text, point.x, point.y))


class Side:
    """One switch with its LO and IF paths, drawn in the frame of the west half. The east half is the
    same code seen through a mirror about the axis."""

    def __init__(self, layout, top, layers, frame, switch, coupling, resistor, lo, if_port, rf_half=None):
        self.frame = frame
        self.canvas = FramedCanvas(layout, top, layers, frame)
        self.top = FramedTop(top, frame)
        self.switch = switch
        self.coupling = coupling
        self.resistor = resistor
        self.lo = lo
        self.if_port = if_port
        self.rf_half = rf_half

    # REACH FROM THE AXIS (um)
    @property
    def ring_width(self):
        return um(self.switch.ring.width())

    @property
    def ring_half(self):
        return um(self.switch.ring.height()) / 2

    def gate_reach(self):
        return INNER + self.ring_width + GATE_GAP + GATE

    def coupling_reach(self, axis_parts):
        """Axis to the east edge of the coupling cap, clear of the gate stack and of the axis parts."""
        return max(self.gate_reach(), axis_parts) + CLEAR

    def reach(self, axis_parts):
        return self.coupling_reach(axis_parts) + self.coupling.width + EDGE

    def resistor_span(self):
        """Lower to upper head centre of the gate resistor (um)."""
        heads = self.resistor.heads
        return um(heads[1].center().y - heads[0].center().y)

    # HALF OF Crf
    def draw_rf_half(self, axis):
        """This side's half of Crf, its strip outwards and its bottom plate bridged to the axis.
        Returns the height of the RF strap, which runs on to the axis."""
        cap = self.rf_half
        cap.place(self.top, axis - SPLIT / 2 - cap.width, EDGE, mirror=True)
        cap.join_columns(self.canvas)
        cap.join_rows(self.canvas)
        for plate in cap.metal5_global():
            if plate.right == max(shape.right for shape in cap.metal5_global()):
                self.canvas.rect("Metal5", db.Box(plate.right - nm(0.5), plate.bottom, nm(axis), plate.top))
        strap = join_plates(self.canvas, cap, always=True)
        strap_y = um(strap.center().y)
        self.canvas.wire("TopMetal2", [(um(strap.center().x), strap_y), (axis, strap_y)], PAD)
        return strap_y

    # SWITCH
    def place_switch(self, axis, centre_y):
        switch = self.switch
        frame = switch.local_bbox()
        left = axis - INNER - self.ring_width - um(switch.ring.left - frame.left)
        bottom = centre_y - self.ring_half - um(switch.ring.bottom - frame.bottom)
        switch.place(self.top, left, bottom)
        self.pins = switch.hook_up(self.canvas, BUS, BUS_GAP, "Metal5", "TopMetal2", GATE, GATE_GAP,
                                   taps={"D": "west"}, feed=True)
        return self.pins

    def join_common(self, axis):
        """Source bus on to the axis, where it meets the other half, and the ring tie likewise."""
        source = self.pins["S"]
        # The cuts keep 0.3 um off both ends, clear of the bus's own cuts and of the other half's.
        for metal in ("Metal3", "Metal4", "Metal5"):
            self.canvas.rect(metal, db.Box(source.right, source.bottom, nm(axis), source.top))
        inner = db.Box(source.right + nm(0.3), source.bottom, nm(axis - 0.3), source.top)
        for cut in CUTS[2:4]:
            self.canvas.cuts(cut, inner)
        tie = self.pins["B"]
        tie_y = um(tie.center().y)
        self.canvas.wire("Metal4", [(um(tie.center().x), tie_y), (axis, tie_y)], um(tie.height()))

    # LO PATH
    def draw_lo(self, axis, axis_parts):
        gate = self.pins["G"]
        gate_x, gate_y = um(gate.center().x), um(gate.center().y)
        cap = self.coupling
        right = axis - self.coupling_reach(axis_parts)
        cap.place(self.top, right - cap.width, max(EDGE, gate_y - cap.height / 2))
        cap.join_columns(self.canvas)
        join_plates(self.canvas, cap)

        # bottom plate to the gate
        strip = cap.strip_pad(self.canvas, "east", gate_y)
        strip_y = um(strip.center().y)
        self.canvas.wire("TopMetal2", [(um(strip.center().x), strip_y), (gate_x, strip_y), (gate_x, gate_y)], LINE)

        # top plate to the port
        pad = cap.corner_pad(self.canvas, "west", gate_y)
        pad_y = um(pad.center().y)
        self.canvas.wire("TopMetal2", [(LINE / 2, pad_y), (um(pad.center().x), pad_y)], LINE)
        self.canvas.label("TopMetal2", self.lo, 0.5, pad_y)

    def resistor_floor(self):
        """Lowest centre of the gate resistor's lower head: clear above the gate stack."""
        return um(self.pins["G"].top) + CLEAR / 2 + HEAD

    def draw_bias(self, axis, bias_y):
        """Gate resistor over the gate stack, its upper head on the VB bar at bias_y."""
        gate = self.pins["G"]
        gate_x = um(gate.center().x)
        resistor = self.resistor
        offset = um(resistor.heads[1].center().y - resistor.local_bbox().bottom)
        resistor.place(self.top, gate_x - resistor.width / 2, bias_y - offset)
        low = resistor.terminal(self.canvas, "bottom", "Metal4")
        high = resistor.terminal(self.canvas, "top", "Metal3")
        self.canvas.wire("Metal4", [(gate_x, um(low.center().y)), (gate_x, um(gate.center().y))], SUPPLY)
        self.canvas.wire("Metal3", [(um(high.center().x), bias_y), (axis, bias_y)], BIAS)

    def feed_plate(self, axis, bias_y, strap, reach):
        """A stack on the VB bar, reach um from the axis, and TopMetal2 up to the strap (nm, top cell)
        on the top plates of Cbias, which spans the axis."""
        x = axis - reach
        self.canvas.stack(box(x - PAD / 2, bias_y - PAD / 2, x + PAD / 2, bias_y + PAD / 2), "Metal3", "TopMetal2")
        # The line ends flush with the strap's top edge, which leaves no notch beside a plate pad (TM2.b).
        strap_y = um(strap.center().y)
        self.canvas.wire("TopMetal2", [(x, bias_y), (x, strap_y + (PAD - LINE) / 2)], LINE)
        end = min(max(x, um(strap.left) + PAD / 2), axis)
        self.canvas.wire("TopMetal2", [(x, strap_y), (end, strap_y)], PAD)

    # IF PATH
    def if_floor(self):
        """Lowest centre of the IF line where it turns outwards: over the drain tap and the coupling cap."""
        return max(um(self.pins["D"].top), self.coupling.top) + CLEAR + LINE / 2

    def draw_if(self, if_y):
        tap = self.pins["D"]
        x = um(tap.center().x)
        self.canvas.wire("TopMetal2", [(x, um(tap.bottom) + LINE / 2), (x, if_y), (LINE / 2, if_y)], LINE)
        self.canvas.label("TopMetal2", self.if_port, 0.5, if_y)


def mim_middle(cap):
    """x of the middle of a cap's MIM units in its own cell (nm)."""
    return (min(unit.left for unit in cap.units) + max(unit.right for unit in cap.units)) // 2


def place_on_axis(top, cap, axis, bottom):
    """Place a cap with the middle of its MIM units on the axis."""
    cap.place(top, axis - um(mim_middle(cap) - cap.local_bbox().left), bottom)


def clear_of_pads(axis, reach, pads):
    """The reach (um from the axis) of a vertical TopMetal2 line, moved outwards until it lies within
    or 2 um clear of every pad west of the axis (TM2.b counts a narrower notch)."""
    space = 2.0
    for pad in sorted((shape for shape in pads if um(shape.right) <= axis), key=lambda shape: -shape.right):
        low, high = axis - um(pad.right), axis - um(pad.left)
        inside = low <= reach - LINE / 2 and reach + LINE / 2 <= high
        clear = reach + LINE / 2 + space <= low or reach - LINE / 2 - space >= high
        if not inside and not clear:
            reach = (low + high) / 2 if (low + high) / 2 >= reach else high + space + LINE / 2
    return reach


def floorplan(layout, top, layers, devices):
    """Crf on the axis at the bottom with RF below it, the switches above it on either side of the
    axis with their caps outside, and the divider and Cbias on the axis on top. Returns the outline (um)."""
    canvas = Canvas(layout, top, layers)
    crf, cbias = devices["Crf"], devices["Cbias"]
    rtop, rbot = devices["Rtop"], devices["Rbot"]
    split = len(crf) == 2

    # HALF WIDTH
    reaches = [um(max(mim_middle(cbias) - cbias.local_bbox().left, cbias.local_bbox().right - mim_middle(cbias)))]
    if split:
        reaches.append(SPLIT / 2 + crf[0].width)
    else:
        frame = crf[0].local_bbox()
        reaches.append(um(max(mim_middle(crf[0]) - frame.left, frame.right - mim_middle(crf[0]))))
    axis_parts = max(reaches)
    sides = []
    for index, (switch, coupling, resistor, lo, if_port) in enumerate((("M1", "Clo1", "Rg1", "LOP", "IFP"),
                                                                        ("M2", "Clo2", "Rg2", "LON", "IFN"))):
        sides.append((devices[switch], devices[coupling], devices[resistor], lo, if_port,
                      crf[index] if split else None))
    half = axis_parts + EDGE
    for parts in sides:
        half = max(half, Side(layout, top, layers, db.Trans(), *parts).reach(axis_parts))
    axis = um(nm(half))
    width = 2 * axis

    west = Side(layout, top, layers, db.Trans(), *sides[0])
    east = Side(layout, top, layers, db.Trans(db.Trans.M90, nm(2 * axis), 0), *sides[1])
    halves = (west, east)

    # RF AND Crf
    # An even Crf is two mirrored halves; an odd one is one array centred on the axis.
    if split:
        strap_y = max(side.draw_rf_half(axis) for side in halves)
        plates = [side.frame * shape for side in halves for shape in side.rf_half.metal5_global()]
        canvas.wire("TopMetal2", [(axis, LINE / 2), (axis, strap_y + (PAD - LINE) / 2)], LINE)
    else:
        whole = crf[0]
        place_on_axis(top, whole, axis, EDGE)
        whole.join_columns(canvas)
        whole.join_rows(canvas)
        strap = join_plates(canvas, whole, always=True)
        strap_y = um(strap.center().y)
        strap_x = min(max(axis, um(strap.left) + PAD / 2), um(strap.right) - PAD / 2)
        canvas.wire("TopMetal2", [(axis, LINE / 2), (axis, strap_y), (strap_x, strap_y)], LINE)
        plates = whole.metal5_global()
    canvas.label("TopMetal2", "RF", axis, 0.5)
    crf_top = max(cap.top for cap in crf)

    # SWITCHES
    ring_half = max(side.ring_half for side in halves)
    centre_y = crf_top + CLEAR + BUS + BUS_GAP + ring_half
    for side in halves:
        side.place_switch(axis, centre_y)
        side.join_common(axis)

    # X: the source buses meet Crf's bottom plate through one Metal5 sheet across the axis
    plates = [shape for shape in plates if shape.top == max(plate.top for plate in plates)]
    sources = [side.pins["S"] for side in halves]
    # Pins are kept in the west frame, where both buses lie west of the axis.
    reach = min(nm(axis) - source.left for source in sources)
    sheet_top = max(source.top for source in sources)
    if any(source.bottom >= sheet_top for source in sources):
        raise LayoutError("the source buses of M1 and M2 do not share a height for the X sheet")
    sheet_bottom = min(plate.top for plate in plates) - nm(0.5)
    canvas.rect("Metal5", db.Box(nm(axis) - reach, sheet_bottom, nm(axis) + reach, sheet_top))

    # LO PATHS
    for side in halves:
        side.draw_lo(axis, axis_parts)

    # IF PATHS
    if_y = max(side.if_floor() for side in halves)
    for side in halves:
        side.draw_if(if_y)

    # GATE BIAS
    # The VB bar runs clear above the IF lines, so that its stack to Cbias crosses none of them.
    span = max(side.resistor_span() for side in halves)
    bias_y = max([side.resistor_floor() + span for side in halves] + [if_y + LINE / 2 + CLEAR + PAD / 2])
    for side in halves:
        side.draw_bias(axis, bias_y)

    # DIVIDER
    # Rtop west and Rbot east of the axis, both standing on the VB bar.
    pads = {}
    for resistor, x in ((rtop, axis - DIVIDER), (rbot, axis + DIVIDER)):
        offset = um(resistor.heads[0].center().y - resistor.local_bbox().bottom)
        resistor.place(top, x - resistor.width / 2, bias_y - offset)
        resistor.terminal(canvas, "bottom", "Metal3")
        pads[resistor.name] = resistor.terminal(canvas, "top", "Metal4")
    foot = pads["Rbot"]
    canvas.wire("Metal4", [(um(foot.center().x), um(foot.center().y)), (axis, um(foot.center().y))], SUPPLY)

    # Cbias
    cbias_bottom = max(rtop.top, rbot.top, um(pads["Rtop"].top), um(pads["Rbot"].top)) + CLEAR
    place_on_axis(top, cbias, axis, cbias_bottom)
    cbias.join_columns(canvas)
    cbias_strap = join_plates(canvas, cbias, always=True)
    height = cbias.top + EDGE

    # VB up to Cbias's top plate, one feed on each side so that the IF lines see it alike
    reach = clear_of_pads(axis, DIVIDER + max(rtop.width, rbot.width) / 2 + CLEAR / 2 + PAD / 2, cbias.pads)
    gate_column = min(um(side.pins["G"].left) for side in halves)
    if axis - reach - PAD / 2 < gate_column + CLEAR:
        raise LayoutError("the VB feed to Cbias comes within reach of a gate stack")
    for side in halves:
        side.feed_plate(axis, bias_y, cbias_strap, reach)

    # VDD
    head = pads["Rtop"]
    vdd_x = um(head.center().x)
    canvas.wire("Metal4", [(vdd_x, um(head.center().y)), (vdd_x, height - SUPPLY / 2)], SUPPLY)
    canvas.label("Metal4", "VDD", vdd_x, height - 0.5)

    # VSS
    # The spine runs up the axis from the ring ties, under Cbias, to the top edge; Cbias's bottom plate
    # is tapped beside its strip.
    tie_bottom = min(um(side.pins["B"].bottom) for side in halves)
    canvas.rect("Metal4", box(axis - SPINE / 2, tie_bottom, axis + SPINE / 2, height))
    tap = cbias.bottom_tap(canvas, "east")
    tap_y = um(tap.center().y)
    canvas.wire("Metal4", [(axis, tap_y), (um(tap.center().x), tap_y)], SUPPLY)
    canvas.label("Metal4", "VSS", axis, height - 0.5)
    return width, height


def load_devices(layout, layers, sizes):
    """Device objects by name; Crf is a list, of two objects on one cell when its count is even."""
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
        if name == "Crf":
            units = count(sizes, name, "m")
            if units % 2:
                devices[name] = [Capacitor(layout, layers, cell, sizes)]
            else:
                halved = dict(sizes)
                halved[name, "m"] = str(units // 2)
                devices[name] = [Capacitor(layout, layers, cell, halved) for _ in range(2)]
        else:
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
    devices = load_devices(layout, layers, sizes)
    width, height = floorplan(layout, top, layers, devices)
    outline = top.bbox()
    if outline.left < 0 or outline.bottom < 0 or outline.right > nm(width) or outline.top > nm(height):
        raise LayoutError(f"the drawing {outline} leaves the {width:.1f} x {height:.1f} um outline")
    labelled = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each() if shape.is_text()}
    if labelled != set(PORTS):
        raise LayoutError(f"port labels {sorted(labelled)} differ from {PORTS}")

    # Every cell under the top takes the block's name first, so that another block's M1 cannot
    # replace this one when both GDS files are read into one layout.
    for cell in list(layout.each_cell()):
        if cell.cell_index() != top.cell_index():
            layout.rename_cell(cell.cell_index(), f"{TOP}_{cell.name}")

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.gds2_write_timestamps = False
    layout.write(str(OUTPUT), options)
    print(f"place.py: wrote {OUTPUT}, {width:.1f} x {height:.1f} um")


if __name__ == "__main__":
    try:
        main()
    except LayoutError as error:
        print(f"place.py: {error}", file=sys.stderr)
        sys.exit(1)
