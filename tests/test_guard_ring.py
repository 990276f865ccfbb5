import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout/checks/guard_ring.py"
sys.path.insert(0, str(ROOT / "layout/checks"))
import kit  # noqa: E402

LAYERS = kit.kit_layers()
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# M1's N+ active is (8, 9.5)-(12, 10.5) um, inside a 0.5 um ring with outer edge (6, 7)-(14, 13)
RING = [(6, 7, 14, 7.5), (6, 12.5, 14, 13), (6, 7.5, 6.5, 12.5), (13.5, 7.5, 14, 12.5)]
SIDES = RING[2:]
CONTACT_ROWS = [8.0 + 0.5 * step for step in range(8)]  # bottoms of the contacts on the east side


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("lna_core")

    def cell(self, name):
        return self.layout.cell(name) or self.layout.create_cell(name)

    def box(self, layer, x0, y0, x1, y1, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        self.cell(cell or "lna_core").shapes(index).insert(db.DBox(x0, y0, x1, y1))

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LAYERS[layer])
        self.top.shapes(index).insert(db.DText(text, x, y))

    def place(self, name, x, y, rotation=0):
        self.top.insert(db.DCellInstArray(self.cell(name).cell_index(), db.DCplxTrans(1, rotation, False, x, y)))

    def write(self, path):
        self.layout.write(str(path))
        return path


def device(drawing, name="M1", x=10, y=10):
    drawing.box("Activ.drawing", -2, -0.5, 2, 0.5, cell=name)
    drawing.place(name, x, y)


def ring(drawing, pieces=RING, contacts=True, metal=(13.55, 7.6, 13.95, 12.4)):
    for piece in pieces:
        drawing.box("Activ.drawing", *piece)
        drawing.box("pSD.drawing", *piece)
    if contacts:
        for bottom in CONTACT_ROWS:
            drawing.box("Cont.drawing", 13.67, bottom, 13.83, bottom + 0.16)
    if metal:
        drawing.box("Metal1.drawing", *metal)


def ringed(tmp_path, pieces=RING, net="VSS", **options):
    drawing = Drawing()
    device(drawing)
    ring(drawing, pieces, **options)
    if net:
        drawing.label("Metal1.text", net, 13.75, 9.0)
    return drawing.write(tmp_path / "ring.gds")


def run(gds, *options, environment=None):
    result = subprocess.run([sys.executable, str(CHECK), str(gds), *options],
                            capture_output=True, text=True, timeout=120, env=environment)
    return result.returncode, result.stdout + result.stderr


def findings(output):
    return [line for line in output.splitlines() if ": finding: " in line]


def top_gap(start, end):
    """The ring with its top side cut between x = start and x = end (um)."""
    return [RING[0], (6, 12.5, start, 13), (end, 12.5, 14, 13)] + SIDES


# CLOSED RING
def test_closed_ring_with_contacts_on_vss_passes(tmp_path):
    code, output = run(ringed(tmp_path))
    assert code == 0, output
    assert "guard_ring: guard ring of M1: closed p+ ring (6.000, 7.000)-(14.000, 13.000) um" in output
    assert "guard ring of M1: 8 contacts, 8 under Metal1" in output
    assert "guard ring of M1: net VSS" in output
    assert "guard_ring: PASS" in output


def test_ring_drawn_in_the_rotated_device_cell(tmp_path):
    # The ring sits in M1's own cell, 0.4 um wide with outer edge (-3, -1.5)-(3, 1.5) um, and its
    # top side is cut from x = 0.5 to 0.8 um. R90 takes (x, y) to (-y, x), so with M1 at
    # (20, 20) the cut's centre (0.65, 1.3) lands at (20 - 1.3, 20 + 0.65) = (18.70, 20.65) um
    # and the gap is 0.8 - 0.5 = 0.30 um wide.
    drawing = Drawing()
    drawing.box("Activ.drawing", -2, -0.5, 2, 0.5, cell="M1")
    for piece in [(-3, -1.5, 3, -1.1), (-3, 1.1, 0.5, 1.5), (0.8, 1.1, 3, 1.5), (-3, -1.1, -2.6, 1.1), (2.6, -1.1, 3, 1.1)]:
        drawing.box("Activ.drawing", *piece, cell="M1")
        drawing.box("pSD.drawing", *piece, cell="M1")
    for bottom in (-0.6, -0.08, 0.44):
        drawing.box("Cont.drawing", 2.72, bottom, 2.88, bottom + 0.16, cell="M1")
    drawing.box("Metal1.drawing", 2.65, -1.05, 2.95, 1.05, cell="M1")
    drawing.place("M1", 20, 20, rotation=90)
    drawing.label("Metal1.text", "VSS", 20.0, 22.8)
    code, output = run(drawing.write(tmp_path / "rotated.gds"))
    assert code == 1, output
    assert findings(output) == ["guard_ring: finding: guard ring of M1 is open: gap at (18.700, 20.650) um, 0.300 um wide"]
    assert "guard ring of M1: 3 contacts, 3 under Metal1" in output
    assert "guard ring of M1: net VSS" in output


# GAPS
def test_ring_with_one_gap_reports_place_and_width(tmp_path):
    # cut from x = 9.85 to 10.15 um in the top side (y 12.5 to 13 um): 10.15 - 9.85 = 0.30 um wide,
    # centred at ((9.85 + 10.15) / 2, (12.5 + 13) / 2) = (10.00, 12.75) um
    code, output = run(ringed(tmp_path, top_gap(9.85, 10.15)))
    assert code == 1, output
    assert findings(output) == ["guard_ring: finding: guard ring of M1 is open: gap at (10.000, 12.750) um, 0.300 um wide"]
    assert "guard_ring: guard ring of M1 is open: p+ (6.000, 7.000)-(14.000, 13.000) um, 1 gap(s)" in output


def test_gap_across_a_corner_is_measured_corner_to_corner(tmp_path):
    # The top side stops at x = 13.4 um and the east side at y = 12.3 um, so the nearest corners
    # (13.4, 12.5) and (13.5, 12.3) are sqrt(0.1^2 + 0.2^2) = 0.2236 um apart, with their midpoint
    # at (13.45, 12.40) um.
    code, output = run(ringed(tmp_path, [RING[0], (6, 12.5, 13.4, 13), RING[2], (13.5, 7.5, 14, 12.3)]))
    assert code == 1, output
    assert findings(output) == ["guard_ring: finding: guard ring of M1 is open: gap at (13.450, 12.400) um, 0.224 um wide"]


@pytest.mark.parametrize("overlap, closed", [(0.01, True), (-0.01, False)])
def test_ring_pieces_just_overlapping_or_just_apart(tmp_path, overlap, closed):
    code, output = run(ringed(tmp_path, top_gap(10 + overlap / 2, 10 - overlap / 2)))
    if closed:
        assert code == 0, output
        assert "closed p+ ring (6.000, 7.000)-(14.000, 13.000) um" in output
    else:
        assert code == 1, output
        assert findings(output) == ["guard_ring: finding: guard ring of M1 is open: gap at (10.000, 12.750) um, 0.010 um wide"]


@pytest.mark.parametrize("top_width, bottom_width", [(0.3, 0.5), (0.5, 0.3)])
def test_two_gaps_of_unequal_width_are_both_reported(tmp_path, top_width, bottom_width):
    # top cut centred on x = 10, bottom cut centred on x = 9, each as wide as drawn
    pieces = [(6, 7, 9 - bottom_width / 2, 7.5), (9 + bottom_width / 2, 7, 14, 7.5),
              (6, 12.5, 10 - top_width / 2, 13), (10 + top_width / 2, 12.5, 14, 13)] + SIDES
    code, output = run(ringed(tmp_path, pieces))
    assert code == 1, output
    assert sorted(findings(output)) == sorted([
        f"guard_ring: finding: guard ring of M1 is open: gap at (9.000, 7.250) um, {bottom_width:.3f} um wide",
        f"guard_ring: finding: guard ring of M1 is open: gap at (10.000, 12.750) um, {top_width:.3f} um wide",
    ])


def test_gap_wider_than_the_reach_is_no_ring(tmp_path):
    # the whole top side missing leaves 8 um between the side arms, past the 5 um reach
    code, output = run(ringed(tmp_path, [RING[0]] + SIDES))
    assert code == 1, output
    assert any("no guard ring around M1" in line for line in findings(output)), output


# NO RING
def test_no_ring_fails(tmp_path):
    drawing = Drawing()
    device(drawing)
    drawing.box("Metal1.drawing", 13.55, 7.6, 13.95, 12.4)
    drawing.label("Metal1.text", "VSS", 13.75, 9.0)
    code, output = run(drawing.write(tmp_path / "bare.gds"))
    assert code == 1, output
    assert len(findings(output)) == 1 and "finding: no guard ring around M1" in findings(output)[0], output


def test_ring_around_another_device_fails(tmp_path):
    # M9 and its ring sit 2 um east of M1, which has none
    drawing = Drawing()
    device(drawing)
    device(drawing, "M9", x=26, y=10)
    ring(drawing, [(x0 + 16, y0, x1 + 16, y1) for x0, y0, x1, y1 in RING], contacts=False, metal=None)
    code, output = run(drawing.write(tmp_path / "other.gds"))
    assert code == 1, output
    assert "finding: no guard ring around M1" in output
    code, output = run(tmp_path / "other.gds", "--device", "M9")
    assert "guard ring of M9: closed p+ ring (22.000, 7.000)-(30.000, 13.000) um" in output


def test_ring_in_nwell_is_no_p_tap_ring(tmp_path):
    drawing = Drawing()
    device(drawing)
    ring(drawing)
    drawing.box("NWell.drawing", 5, 6, 15, 14)
    drawing.label("Metal1.text", "VSS", 13.75, 9.0)
    code, output = run(drawing.write(tmp_path / "nwell.gds"))
    assert code == 1, output
    assert "finding: no guard ring around M1" in output


def test_innermost_ring_is_judged(tmp_path):
    # a second closed ring (4, 5)-(16, 15) um around the first, the nets swapped between the cases
    outer = [(4, 5, 16, 5.5), (4, 14.5, 16, 15), (4, 5.5, 4.5, 14.5), (15.5, 5.5, 16, 14.5)]
    for inner_net, outer_net, code_expected in (("VSS", "VDD", 0), ("VDD", "VSS", 1)):
        drawing = Drawing()
        device(drawing)
        ring(drawing)
        ring(drawing, outer, contacts=False, metal=None)
        for bottom in CONTACT_ROWS:
            drawing.box("Cont.drawing", 15.67, bottom, 15.83, bottom + 0.16)
        drawing.box("Metal1.drawing", 15.55, 7.6, 15.95, 12.4)
        drawing.label("Metal1.text", inner_net, 13.75, 9.0)
        drawing.label("Metal1.text", outer_net, 15.75, 9.0)
        code, output = run(drawing.write(tmp_path / f"nested_{inner_net}.gds"))
        assert code == code_expected, output
        assert "closed p+ ring (6.000, 7.000)-(14.000, 13.000) um" in output
        assert f"guard ring of M1: net {inner_net}" in output


# CONTACTS
def test_ring_without_contacts_fails(tmp_path):
    code, output = run(ringed(tmp_path, contacts=False))
    assert code == 1, output
    assert "guard_ring: finding: no contacts on the guard ring of M1" in findings(output)


def test_contacts_without_metal1_fail(tmp_path):
    # Metal1 ends at y = 10.0 um, so the contacts from y = 10.0 um up (10.0, 10.5, 11.0, 11.5) are bare;
    # the lowest of them is centred at (13.75, 10.08) um
    code, output = run(ringed(tmp_path, metal=(13.55, 7.6, 13.95, 10.0)))
    assert code == 1, output
    assert findings(output) == [
        "guard_ring: finding: 4 contact(s) on the guard ring of M1 have no Metal1, first at (13.750, 10.080) um"]
    assert "guard ring of M1: 8 contacts, 4 under Metal1" in output


def test_contacts_with_no_metal1_at_all_fail(tmp_path):
    code, output = run(ringed(tmp_path, metal=None))
    assert code == 1, output
    assert "8 contact(s) on the guard ring of M1 have no Metal1" in output
    assert "guard ring of M1 is on no labelled net, expected VSS" in output


# NET
@pytest.mark.parametrize("net, expected", [("VDD", "net VDD, expected VSS"), (None, "no labelled net, expected VSS")])
def test_ring_on_wrong_or_no_net_fails(tmp_path, net, expected):
    code, output = run(ringed(tmp_path, net=net))
    assert code == 1, output
    assert findings(output) == [f"guard_ring: finding: guard ring of M1 is on {expected}"]


def test_net_option(tmp_path):
    code, output = run(ringed(tmp_path, net="VDD"), "--net", "VDD")
    assert code == 0, output


def test_ring_shorted_to_two_labels_fails(tmp_path):
    gds = ringed(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().shapes(layout.layer(*LAYERS["Metal1.text"])).insert(db.DText("VDD", 13.75, 12.0))
    layout.write(str(gds))
    code, output = run(gds)
    assert code == 1, output
    assert "guard ring of M1 is on net VDD, VSS, expected VSS" in output


@pytest.mark.parametrize("high, joined", [("Metal2", True), ("TopMetal2", True), ("TopMetal2", False)])
def test_ring_reaches_its_label_through_vias(tmp_path, high, joined):
    # The ring's Metal1 carries no label. A stack on its south end climbs to high, and a strip on
    # high runs 10 um east to the VSS label. Without its Via1 the stack never reaches the ring.
    drawing = Drawing()
    device(drawing)
    ring(drawing)
    levels = METALS[:METALS.index(high) + 1]
    for level, metal in enumerate(levels[1:]):
        drawing.box(f"{metal}.drawing", 12.75, 7.6, 14.75, 9.6)
        if joined or level > 0:
            drawing.box(f"{VIAS[level]}.drawing", 13.3, 8.1, 14.2, 9.0)
    drawing.box(f"{high}.drawing", 12.75, 7.6, 24.0, 9.6)
    drawing.label(f"{high}.text", "VSS", 23.5, 8.6)
    code, output = run(drawing.write(tmp_path / "stack.gds"))
    if joined:
        assert code == 0, output
        assert "guard ring of M1: net VSS" in output
    else:
        assert code == 1, output
        assert "guard ring of M1 is on no labelled net, expected VSS" in output


# PLACEMENT
def test_device_placed_twice_fails(tmp_path):
    gds = ringed(tmp_path)
    layout = db.Layout()
    layout.read(str(gds))
    layout.top_cell().insert(db.DCellInstArray(layout.cell("M1").cell_index(), db.DTrans(40.0, 10.0)))
    layout.write(str(gds))
    code, output = run(gds)
    assert code == 1, output
    assert findings(output) == ["guard_ring: finding: M1 is placed 2 times in lna_core, expected exactly once"]


def test_device_not_placed_fails(tmp_path):
    drawing = Drawing()
    drawing.box("Activ.drawing", -2, -0.5, 2, 0.5, cell="M1")
    ring(drawing)
    code, output = run(drawing.write(tmp_path / "unplaced.gds"))
    assert code == 1, output
    assert findings(output) == ["guard_ring: finding: M1 is not placed in lna_core, expected exactly once"]


# CANNOT RUN
def test_missing_gds_cannot_run(tmp_path):
    code, output = run(tmp_path / "none.gds")
    assert code == 2, output
    assert "guard_ring: FAIL, cannot run" in output


def test_missing_top_cell_cannot_run(tmp_path):
    code, output = run(ringed(tmp_path), "--cell", "other")
    assert code == 2, output
    assert "has no cell other" in output


def test_missing_device_cell_cannot_run(tmp_path):
    code, output = run(ringed(tmp_path), "--device", "M7")
    assert code == 2, output
    assert "has no device cell M7" in output


def test_unreadable_gds_cannot_run(tmp_path):
    gds = tmp_path / "junk.gds"
    gds.write_bytes(b"not a layout")
    code, output = run(gds)
    assert code == 2, output


@pytest.mark.parametrize("table", [
    None,
    "",
    "<name>Activ.drawing</name><source>garbled</source>",
    "<name>Activ.drawing</name><source>1/0@1</source><name>pSD.drawing</name><source>14/0@1</source>",
])
def test_bad_layer_table_cannot_run(tmp_path, table):
    path = tmp_path / "layers.lyp"
    if table is not None:
        path.write_text(table)
    environment = dict(os.environ, KIT_LAYERS=str(path))
    code, output = run(ringed(tmp_path), environment=environment)
    assert code == 2, output
    assert "guard_ring: FAIL, cannot run" in output
