import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import kit  # noqa: E402

LIMIT = 20.0  # um, LU.b
FINEST = 0.008  # um, side of the smallest search cell
COARSEST = FINEST * 2 ** 8  # um
SLACK = FINEST * math.sqrt(2)  # um, how far the bound can exceed the true maximum
PAIRS = 1 << 20  # point-edge pairs per numpy step
BLOCK_LAYERS = ("nSD.block", "PWell.block")  # taken when the layer table has them


# GEOMETRY
def edge_array(polygons, dbu):
    """Edges of the polygons, hulls and holes, as rows x1, y1, x2, y2 in um."""
    rows = [(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
            for polygon in polygons for edge in polygon.each_edge()]
    return np.array(rows, dtype=float).reshape(-1, 4) * dbu


def distances(points, edges):
    """Distance from each point to the nearest edge (inf when there are no edges)."""
    nearest = np.full(len(points), np.inf)
    if not len(edges) or not len(points):
        return nearest
    x1, y1 = edges[:, 0], edges[:, 1]
    dx, dy = edges[:, 2] - x1, edges[:, 3] - y1
    length2 = np.maximum(dx * dx + dy * dy, 1e-30)
    step = max(1, PAIRS // len(edges))
    for start in range(0, len(points), step):
        x = points[start:start + step, 0:1]
        y = points[start:start + step, 1:2]
        t = np.clip(((x - x1) * dx + (y - y1) * dy) / length2, 0.0, 1.0)
        gap_x = x1 + t * dx - x
        gap_y = y1 + t * dy - y
        nearest[start:start + step] = np.sqrt((gap_x * gap_x + gap_y * gap_y).min(axis=1))
    return nearest


def inside(points, edges):
    """Even-odd test of each point against the closed loops of edges."""
    result = np.zeros(len(points), dtype=bool)
    if not len(edges) or not len(points):
        return result
    x1, y1, x2, y2 = edges.T
    rising = y2 != y1
    slope = np.where(rising, (x2 - x1) / np.where(rising, y2 - y1, 1.0), 0.0)
    step = max(1, PAIRS // len(edges))
    for start in range(0, len(points), step):
        x = points[start:start + step, 0:1]
        y = points[start:start + step, 1:2]
        spans = (y1 > y) != (y2 > y)
        crossing = spans & (x < x1 + (y - y1) * slope)
        result[start:start + step] = crossing.sum(axis=1) % 2 == 1
    return result


# SEARCH
def farthest(part, part_edges, tie_edges, dbu):
    """(point, sampled, bound) for one N+ part: its sampled point farthest from the ties, that
    distance, and a bound on the distance of every point of the part, at most SLACK above the true
    maximum. The distance to the ties is 1-Lipschitz, so no point of a cell whose centre is d from
    the ties lies farther than d plus the cell's half-diagonal. Cells are split in four until they
    reach FINEST, and a cell is dropped once that bound cannot beat the best sample."""
    vertices = part_edges[:, :2]
    box = part.bbox()
    left, bottom, right, top = (value * dbu for value in (box.left, box.bottom, box.right, box.top))

    # tie edges near enough to matter
    middle = np.array([[(left + right) / 2, (bottom + top) / 2]])
    reach = distances(middle, tie_edges)[0] + math.hypot(right - left, top - bottom) / 2
    near = ((np.minimum(tie_edges[:, 0], tie_edges[:, 2]) <= right + reach)
            & (np.maximum(tie_edges[:, 0], tie_edges[:, 2]) >= left - reach)
            & (np.minimum(tie_edges[:, 1], tie_edges[:, 3]) <= top + reach)
            & (np.maximum(tie_edges[:, 1], tie_edges[:, 3]) >= bottom - reach))
    tie_edges = tie_edges[near]

    # vertices seed the best sample
    distance = distances(vertices, tie_edges)
    best = int(np.argmax(distance))
    point, sampled = vertices[best], distance[best]

    # coarse cells over the part's box
    size = COARSEST
    xs = (np.arange(math.floor(left / size), math.ceil(right / size)) + 0.5) * size
    ys = (np.arange(math.floor(bottom / size), math.ceil(top / size)) + 0.5) * size
    centres = np.stack(np.meshgrid(xs, ys), axis=-1).reshape(-1, 2)

    while True:
        half_diagonal = size / math.sqrt(2)
        within = inside(centres, part_edges)
        touching = within | (distances(centres, part_edges) <= half_diagonal)
        distance = distances(centres, tie_edges)
        if within.any():
            best = int(np.argmax(np.where(within, distance, -np.inf)))
            if distance[best] > sampled:
                point, sampled = centres[best], distance[best]
        upper = distance + half_diagonal
        keep = touching & (upper > sampled)
        centres, upper = centres[keep], upper[keep]
        if not len(centres) or size <= FINEST * 1.000001:
            bound = max(sampled, upper.max()) if len(upper) else sampled
            return (float(point[0]), float(point[1])), float(sampled), float(bound)
        size /= 2
        offsets = np.array([(-1, -1), (-1, 1), (1, -1), (1, 1)]) * (size / 2)
        centres = (centres[:, None, :] + offsets[None, :, :]).reshape(-1, 2)


# CHECK
def box_text(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f}) um"


def check(arguments):
    description = "LU.b: every point of N+ Activ outside NWell lies within 20 um of a contacted substrate tie."
    options = kit.parser(description).parse_args(arguments)
    shapes = kit.open_cell(options)
    layers, dbu = shapes.layers, shapes.layout.dbu

    # layer derivations
    activ = shapes.region("Activ.drawing")
    psd = shapes.region("pSD.drawing")
    contacts = shapes.region("Cont.drawing")
    blocks = [name for name in BLOCK_LAYERS if name in layers]
    no_pwell = shapes.region("NWell.drawing")
    if "PWell.block" in blocks:
        no_pwell += shapes.region("PWell.block")
    nplus = activ - psd
    if "nSD.block" in blocks:
        nplus -= shapes.region("nSD.block")
    nplus -= no_pwell
    pplus = (activ & psd) - no_pwell
    ties = pplus.overlapping(contacts)
    islands = pplus.count() - ties.count()

    excluded = " and ".join(["NWell"] + [name for name in blocks if name == "PWell.block"])
    without = " or ".join(["pSD"] + [name for name in blocks if name == "nSD.block"])
    report = [
        f"LU.b in {options.cell}: {nplus.count()} N+ part(s), {ties.count()} substrate tie(s), "
        f"{islands} p+ island(s) without Cont, which tie nothing and are not counted",
        f"N+ is Activ without {without}, a tie is Activ under pSD with Cont, both outside {excluded}",
    ]
    if nplus.is_empty():
        report.append(f"no N+ Activ outside NWell in {options.cell}, nothing to judge")
        return report, []

    findings = []
    if ties.is_empty():
        report.append(f"farthest N+ from a tie: infinite, {options.cell} has no substrate tie with Cont "
                      f"(limit {LIMIT:g} um)")
        for part in nplus.each():
            findings.append(f"N+ part {box_text(part.bbox(), dbu)}: no substrate tie, distance infinite")
        return report, findings

    tie_edges = edge_array(ties.each(), dbu)
    worst = None
    overall = 0.0
    for part in nplus.each():
        point, sampled, bound = farthest(part, edge_array([part], dbu), tie_edges, dbu)
        overall = max(overall, bound)
        if worst is None or sampled > worst[1]:
            worst = point, sampled
        if bound > LIMIT:
            findings.append(
                f"N+ part {box_text(part.bbox(), dbu)}: point ({point[0]:.3f}, {point[1]:.3f}) um is "
                f"{sampled:.3f} um from the nearest tie, bound {bound:.3f} um, limit {LIMIT:g} um")

    (x, y), sampled = worst
    report.append(f"farthest N+ from a tie: ({x:.3f}, {y:.3f}) um at {sampled:.3f} um, "
                  f"bound {overall:.3f} um (limit {LIMIT:g} um)")
    report.append(f"resolution: cells down to {FINEST:g} um, the bound is at most {SLACK:.3f} um "
                  f"above the true farthest distance and judges the limit")
    return report, findings


if __name__ == "__main__":
    sys.exit(kit.run(check, sys.argv[1:]))
