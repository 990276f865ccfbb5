import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).parent))
import kit  # noqa: E402

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = ["Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]  # CUTS[i] joins conductor i to i + 1
REACH = 5.0  # um, the widest gap that still counts as a gap in a ring rather than no ring


def arguments(argv):
    parser = kit.parser("Checks the p+ guard ring around one device and its net.")
    parser.add_argument("--device", default="M1")
    parser.add_argument("--net", default="VSS")
    return parser.parse_args(argv)


def point(location, dbu):
    return f"({location.x * dbu:.3f}, {location.y * dbu:.3f})"


def span(box, dbu):
    return f"{point(box.p1, dbu)}-{point(box.p2, dbu)} um"


# PLACEMENTS
def placements(top, device):
    """Every placement of device under top, as transformations into top's frame."""
    found = []
    instances = top.begin_instances_rec()
    instances.targets = [device.cell_index()]
    for instance in instances.each():
        if instance.inst_cell().cell_index() == device.cell_index():
            found.append(instance.trans() * instance.inst_trans())
    return found


# ENCLOSURE
def enclosing_hole(region, target):
    """The polygon of region with the smallest hole that holds every part of target, or None."""
    best, area = None, None
    for polygon in region.each():
        for number in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(number)))
            if (target - db.Region(hole)).is_empty() and (area is None or hole.area() < area):
                best, area = polygon, hole.area()
    return best


def bridges(pieces, target, reach):
    """Edge pairs across the spaces of pieces up to reach (nm), each with its filling polygon.
    A space whose filling would cover the target lies across the ring's inside, not across a gap."""
    found = []
    spaces = pieces.space_check(reach, False, db.Metrics.Euclidian)
    for pair in spaces.each():
        # The check returns each edge as far as it lies within reach of the other, so the pair is
        # checked again at its own distance to cut it down to the gap itself.
        edges = db.Edges([pair.first, pair.second])
        tight = list(edges.space_check(round(pair.distance()) + 1, False, db.Metrics.Euclidian).each())
        pair = (tight[0] if tight else pair).normalized()
        filling = pair.polygon(1)
        if db.Region(filling).interacting(target).is_empty():
            found.append((pair, filling))
    return found


def closes(pieces, chosen, target):
    region = pieces + db.Region([filling for _, filling in chosen])
    region.merge()
    return enclosing_hole(region, target) is not None


def gaps(pieces, target, reach):
    """Bridged spaces that close pieces around target, none of them spare and none wider than
    needed, sorted by place; None if the spaces up to reach (nm) do not close it."""
    candidates = sorted(bridges(pieces, target, reach), key=lambda item: item[0].distance())
    if not candidates or not closes(pieces, candidates, target):
        return None

    # Filling more spaces never opens a closed ring, so the narrowest width that closes is bisected.
    widths = sorted({pair.distance() for pair, _ in candidates})
    low, high = 0, len(widths) - 1
    while low < high:
        middle = (low + high) // 2
        if closes(pieces, [item for item in candidates if item[0].distance() <= widths[middle]], target):
            high = middle
        else:
            low = middle + 1
    chosen = [item for item in candidates if item[0].distance() <= widths[low]]

    # drop spaces the closure does not need, widest first
    for item in sorted(chosen, key=lambda item: -item[0].distance()):
        rest = [other for other in chosen if other is not item]
        if closes(pieces, rest, target):
            chosen = rest
    return sorted(chosen, key=lambda item: (item[0].bbox().center().x, item[0].bbox().center().y))


# CONNECTIVITY
def labels_on(ring, conductors, cuts, texts):
    """Names of the labels reached from ring over conductors joined by cuts. conductors[0] is the
    p+ active, the rest are the metals, and texts[i] holds the labels of metal i."""
    reached = [db.Region() for _ in conductors]
    reached[0] = conductors[0].overlapping(ring)
    counts = None
    while counts != [region.count() for region in reached]:
        counts = [region.count() for region in reached]
        for level, cut in enumerate(cuts):
            vias = cut.overlapping(reached[level]) + cut.overlapping(reached[level + 1])
            reached[level] = conductors[level].overlapping(vias + reached[level])
            reached[level + 1] = conductors[level + 1].overlapping(vias + reached[level + 1])
    names = set()
    for level, labels in enumerate(texts, start=1):
        names.update(text.string for text in labels.interacting(reached[level]).each())
    return names


# CHECK
def check(argv):
    options = arguments(argv)
    shapes = kit.open_cell(options)
    layout, top, dbu = shapes.layout, shapes.cell, shapes.layout.dbu
    name = options.device
    report, findings = [], []

    device = layout.cell(name)
    if device is None:
        raise kit.CheckError(f"{options.gds} has no device cell {name}")

    # layers
    activ, psd, nwell = (shapes.region(f"{layer}.drawing") for layer in ("Activ", "pSD", "NWell"))
    pplus = (activ & psd) - nwell
    metals = [shapes.region(f"{metal}.drawing") for metal in METALS]
    cuts = [shapes.region(f"{cut}.drawing") for cut in CUTS]
    texts = [db.Texts(top.shapes(shapes.index(f"{metal}.text"))) for metal in METALS]
    contacts = cuts[0]

    # device
    where = placements(top, device)
    if len(where) != 1:
        count = "not placed" if not where else f"placed {len(where)} times"
        findings.append(f"{name} is {count} in {options.cell}, expected exactly once")
        return report, findings
    trans = where[0]
    local_activ = db.Region(device.begin_shapes_rec(shapes.index("Activ.drawing")))
    local_psd = db.Region(device.begin_shapes_rec(shapes.index("pSD.drawing")))
    target = (local_activ - local_psd).transformed(trans)
    target.merge()
    if target.is_empty():
        findings.append(f"{name} has no N+ active (Activ outside pSD) to guard")
        return report, findings
    report.append(f"{name} at {point(trans.disp, dbu)} um, N+ active {span(target.bbox(), dbu)}")

    # ring
    ring_polygon = enclosing_hole(pplus, target)
    if ring_polygon is not None:
        ring = db.Region(ring_polygon)
        report.append(f"guard ring of {name}: closed p+ ring {span(ring.bbox(), dbu)}")
    else:
        reach = round(REACH / dbu)
        pieces = pplus.interacting(db.Region(target.bbox().enlarged(reach, reach)))
        open_gaps = gaps(pieces, target, reach)
        if open_gaps is None:
            report.append(f"no guard ring around {name}")
            findings.append(f"no guard ring around {name}: no p+ (Activ under pSD, outside NWell) "
                            f"closes around its N+ active, even across gaps up to {REACH:g} um")
            return report, findings
        closure = pieces + db.Region([filling for _, filling in open_gaps])
        closure.merge()
        ring = pieces.interacting(db.Region(enclosing_hole(closure, target)))
        report.append(f"guard ring of {name} is open: p+ {span(ring.bbox(), dbu)}, {len(open_gaps)} gap(s)")
        for pair, _ in open_gaps:
            gap = f"gap at {point(pair.bbox().center(), dbu)} um, {pair.distance() * dbu:.3f} um wide"
            report.append(gap)
            findings.append(f"guard ring of {name} is open: {gap}")

    # contacts
    on_ring = contacts.inside(ring)
    covered = on_ring.inside(metals[0])
    bare = on_ring - covered
    report.append(f"guard ring of {name}: {on_ring.count()} contacts, {covered.count()} under Metal1")
    if on_ring.is_empty():
        findings.append(f"no contacts on the guard ring of {name}")
    elif not bare.is_empty():
        first = min(bare.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        findings.append(f"{bare.count()} contact(s) on the guard ring of {name} have no Metal1, "
                        f"first at {point(first.bbox().center(), dbu)} um")

    # net
    names = labels_on(ring, [pplus] + metals, cuts, texts)
    net = ", ".join(sorted(names)) if names else "none"
    report.append(f"guard ring of {name}: net {net}")
    if not names:
        findings.append(f"guard ring of {name} is on no labelled net, expected {options.net}")
    elif names != {options.net}:
        findings.append(f"guard ring of {name} is on net {net}, expected {options.net}")
    return report, findings


if __name__ == "__main__":
    sys.exit(kit.run(check, sys.argv[1:]))
