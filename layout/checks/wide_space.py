import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

Rule = namedtuple("Rule", "layer name space width run exempt")

# RULE TABLE (um)
# A rule applies where the line is wider than width and the parallel run is longer than run.
RULES = (
    Rule("Metal1", "M1.e", 0.22, 0.3, 1.0, None),
    Rule("Metal1", "M1.f", 0.6, 10.0, 10.0, None),
    Rule("Metal2", "M2.e", 0.24, 0.39, 1.0, None),
    Rule("Metal2", "M2.f", 0.6, 10.0, 10.0, None),
    Rule("Metal3", "M3.e", 0.24, 0.39, 1.0, None),
    Rule("Metal3", "M3.f", 0.6, 10.0, 10.0, None),
    Rule("Metal4", "M4.e", 0.24, 0.39, 1.0, None),
    Rule("Metal4", "M4.f", 0.6, 10.0, 10.0, None),
    Rule("Metal5", "M5.e", 0.24, 0.39, 1.0, None),
    Rule("Metal5", "M5.f", 0.6, 10.0, 10.0, None),
    Rule("TopMetal2", "TM2.bR", 5.0, 5.0, 50.0, "IND"),  # not checked within IND regions
)

# Spaces up to this multiple of the limit are searched for the least space of a clean rule.
SEARCH = 2.0

Space = namedtuple("Space", "distance run centre key interval")


# GRID
def to_dbu(value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise kit.CheckError(f"{value} um is not on the {dbu} um database grid")
    return round(steps)


# WIDE PART
def wide_part(metal, width):
    """The parts of metal wider than width (dbu), by shrinking and regrowing by half the width.
    A line of exactly width shrinks to nothing, so it is not wide."""
    if width % 2:
        raise kit.CheckError(f"width limit of {width} database units is odd, so half of it is off grid")
    half = width // 2
    return metal.sized(-half).sized(half) & metal


# EDGE PAIR GEOMETRY
def line_key(edge):
    dx, dy = edge.p2.x - edge.p1.x, edge.p2.y - edge.p1.y
    step = math.gcd(abs(dx), abs(dy))
    dx, dy = dx // step, dy // step
    return (dx, dy, dy * edge.p1.x - dx * edge.p1.y)


def measure(pair):
    """Space, parallel run and centre of an edge pair, in dbu. The run is the overlap of both edges
    projected onto the first edge, and the centre lies midway across the space at the middle of the run."""
    first, second = pair.first, pair.second
    length = first.length()
    ux, uy = (first.p2.x - first.p1.x) / length, (first.p2.y - first.p1.y) / length

    def along(point):
        return (point.x - first.p1.x) * ux + (point.y - first.p1.y) * uy

    low = max(min(along(first.p1), along(first.p2)), min(along(second.p1), along(second.p2)))
    high = min(max(along(first.p1), along(first.p2)), max(along(second.p1), along(second.p2)))
    run = max(0.0, high - low)

    middle = (low + high) / 2
    near = db.DPoint(first.p1.x + middle * ux, first.p1.y + middle * uy)
    far = db.DEdge(second.p1.x, second.p1.y, second.p2.x, second.p2.y)
    foot = far.p1 if far.length() == 0 else far.p1 + (far.p2 - far.p1) * min(1.0, max(0.0, (
        (near - far.p1).sprod(far.p2 - far.p1) / far.sq_length())))
    centre = db.DPoint((near.x + foot.x) / 2, (near.y + foot.y) / 2)

    # the run's ends on the line of the lower key, to match the swapped copy of the same space
    keys = sorted((line_key(first), line_key(second)))
    dx, dy, _ = keys[0]
    norm = math.hypot(dx, dy)
    ends = [db.DPoint(first.p1.x + t * ux, first.p1.y + t * uy) for t in (low, high)]
    spans = sorted((point.x * dx + point.y * dy) / norm for point in ends)
    return Space(pair.to_dtype(1.0).distance(), run, centre, tuple(keys), tuple(spans))


def distinct(spaces):
    """One space per place. The check of metal against its own wide part finds the space between two
    wide lines, or across the notch of a wide line, once from each side. Such copies share both edge
    lines and overlap along them, and only the least space of each group is kept (the longer run on a tie)."""
    groups = []
    for space in sorted(spaces, key=lambda item: (item.key, item.interval)):
        group = groups[-1] if groups else None
        if group and group[0].key == space.key and space.interval[0] < max(
                item.interval[1] for item in group):
            group.append(space)
        else:
            groups.append([space])
    return [min(group, key=lambda item: (item.distance, -item.run)) for group in groups]


# CHECK
def facing(metal, wide, limit, run):
    """Spaces under limit (dbu) between metal and its wide part over a run longer than run (dbu)."""
    # Shielding is off: with it on, the wide part's edges that lie on the metal's own edges hide the
    # notch of a wide line. Coincident and touching edges face no space and are left out.
    pairs = metal.separation_check(
        wide, limit, False, db.Region.Euclidian, None, None, None, False,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)
    spaces = [measure(pair) for pair in pairs.each()
              if not (pair.first.is_degenerate() or pair.second.is_degenerate())]
    return distinct([space for space in spaces if 0 < space.distance < limit and space.run > run])


def judge(shapes, rule, dbu):
    metal = shapes.region(f"{rule.layer}.drawing")
    judged = metal - shapes.region(f"{rule.exempt}.drawing") if rule.exempt else metal
    wide = wide_part(judged, to_dbu(rule.width, dbu))
    limit, run = to_dbu(rule.space, dbu), to_dbu(rule.run, dbu)
    violations = facing(metal, wide, limit, run)
    nearest = None
    if not violations:
        nearby = facing(metal, wide, to_dbu(SEARCH * rule.space, dbu), run)
        nearest = min(nearby, key=lambda item: item.distance, default=None)
    return sorted(violations, key=lambda item: (item.distance, item.centre.x, item.centre.y)), nearest


def where(space, dbu):
    return f"({space.centre.x * dbu:.3f}, {space.centre.y * dbu:.3f})"


def check(arguments):
    options = kit.parser("Space beside wide metal lines (M1.e/f, Mn.e/f, TM2.bR).").parse_args(arguments)
    shapes = kit.open_cell(options)
    dbu = shapes.layout.dbu

    report, findings = [], []
    for rule in RULES:
        violations, nearest = judge(shapes, rule, dbu)
        condition = (f"space >= {rule.space} um beside lines wider than {rule.width} um "
                     f"over runs above {rule.run} um")
        if rule.exempt:
            condition += f", outside {rule.exempt}"
        summary = f"{rule.layer} {rule.name}: {len(violations)} violation(s) of {condition}"
        if nearest:
            summary += f", least space {nearest.distance * dbu:.3f} um at {where(nearest, dbu)}"
        elif not violations:
            summary += f", no space under {SEARCH * rule.space:g} um"
        report.append(summary)
        for space in violations:
            findings.append(
                f"{rule.layer} {rule.name}: space {space.distance * dbu:.3f} um < {rule.space} um "
                f"over a run of {space.run * dbu:.3f} um at {where(space, dbu)}")
    return report, findings


if __name__ == "__main__":
    sys.exit(kit.run(check, sys.argv[1:]))
