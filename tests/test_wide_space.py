import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "layout/checks/wide_space.py"
sys.path.insert(0, str(CHECK.parent))
import kit  # noqa: E402
import wide_space  # noqa: E402

LAYERS = kit.kit_layers()
FINDING = re.compile(r"wide_space: finding: (\w+) ([\w.]+): space ([\d.]+) um < [\d.]+ um "
                     r"over a run of ([\d.]+) um at \((-?[\d.]+), (-?[\d.]+)\)")
SUMMARY = re.compile(r"wide_space: (\w+) ([\w.]+): (\d+) violation\(s\)")


# LAYOUTS AND RUNS
def draw(path, shapes, cell="lna_core"):
    """Writes a GDS of one cell; shapes maps a kit layer name to boxes (x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for name, boxes in shapes.items():
        index = layout.layer(*LAYERS[name])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(gds, *arguments, environment=None):
    result = subprocess.run(
        [sys.executable, str(CHECK), str(gds), *arguments],
        capture_output=True, text=True, timeout=60, env=environment)
    findings = [(m[1], m[2], float(m[3]), float(m[4]), float(m[5]), float(m[6]))
                for m in FINDING.finditer(result.stdout)]
    counts = {(m[1], m[2]): int(m[3]) for m in SUMMARY.finditer(result.stdout)}
    return result, findings, counts


def beside(tmp_path, layer, width, space, run_length, narrow, wide_length=None):
    """A wide line along x from 0 and a narrow line of run_length above it at space, both starting at x = 0."""
    name = f"{layer}.drawing"
    wide = (0, 0, wide_length or run_length, width)
    line = (0, width + space, run_length, width + space + narrow)
    return run(draw(tmp_path / "beside.gds", {name: [wide, line]}))


def rules_found(findings):
    return sorted({finding[1] for finding in findings})


# METAL1 M1.e
@pytest.mark.parametrize("space, failing", [(0.219, True), (0.220, False), (0.221, False)])
def test_m1_space_beside_wide_line(tmp_path, space, failing):
    result, findings, counts = beside(tmp_path, "Metal1", 0.31, space, 2.0, 0.16)
    assert result.returncode == (1 if failing else 0), result.stdout
    assert rules_found(findings) == (["M1.e"] if failing else [])
    assert counts[("Metal1", "M1.e")] == (1 if failing else 0)


@pytest.mark.parametrize("width, failing", [(0.29, False), (0.30, False), (0.31, True)])
def test_m1_width_of_the_wide_line(tmp_path, width, failing):
    # 0.20 um is above M1.b (0.18 um), so only M1.e can fail
    result, findings, _ = beside(tmp_path, "Metal1", width, 0.20, 2.0, 0.16)
    assert result.returncode == (1 if failing else 0), result.stdout
    assert rules_found(findings) == (["M1.e"] if failing else [])


@pytest.mark.parametrize("run_length, failing", [(0.99, False), (1.00, False), (1.01, True)])
def test_m1_parallel_run(tmp_path, run_length, failing):
    result, findings, _ = beside(tmp_path, "Metal1", 0.31, 0.20, run_length, 0.16, wide_length=5.0)
    assert result.returncode == (1 if failing else 0), result.stdout
    assert rules_found(findings) == (["M1.e"] if failing else [])
    if failing:
        assert findings[0][3] == pytest.approx(1.01, abs=1e-6)


# METAL2 TO METAL5 Mn.e
@pytest.mark.parametrize("space, failing", [(0.239, True), (0.241, False)])
def test_m2_space_beside_wide_line(tmp_path, space, failing):
    result, findings, _ = beside(tmp_path, "Metal2", 0.40, space, 2.0, 0.20)
    assert result.returncode == (1 if failing else 0), result.stdout
    assert rules_found(findings) == (["M2.e"] if failing else [])


@pytest.mark.parametrize("width, failing", [(0.38, False), (0.39, False), (0.40, True)])
def test_m2_width_of_the_wide_line(tmp_path, width, failing):
    # 0.22 um is above M2.b (0.21 um)
    result, findings, _ = beside(tmp_path, "Metal2", width, 0.22, 2.0, 0.20)
    assert result.returncode == (1 if failing else 0), result.stdout
    assert rules_found(findings) == (["M2.e"] if failing else [])


@pytest.mark.parametrize("layer, rule", [("Metal3", "M3.e"), ("Metal4", "M4.e"), ("Metal5", "M5.e")])
def test_upper_metals_space_beside_wide_line(tmp_path, layer, rule):
    result, findings, _ = beside(tmp_path, layer, 0.40, 0.239, 2.0, 0.20)
    assert result.returncode == 1, result.stdout
    assert [(finding[0], finding[1]) for finding in findings] == [(layer, rule)]


# 10 UM RULES
@pytest.mark.parametrize("space, run_length, failing", [(0.59, 10.1, True), (0.61, 10.1, False), (0.59, 9.9, False)])
def test_m1_ten_micron_rule(tmp_path, space, run_length, failing):
    result, findings, _ = beside(tmp_path, "Metal1", 10.1, space, run_length, 0.16, wide_length=10.1)
    assert result.returncode == (1 if failing else 0), result.stdout
    assert rules_found(findings) == (["M1.f"] if failing else [])


def test_m3_ten_micron_rule(tmp_path):
    result, findings, _ = beside(tmp_path, "Metal3", 10.1, 0.59, 10.1, 0.20)
    assert result.returncode == 1, result.stdout
    assert rules_found(findings) == ["M3.f"]


# TOPMETAL2 TM2.bR
@pytest.mark.parametrize("space, run_length, failing", [(4.99, 51, True), (5.01, 51, False), (4.99, 49, False)])
def test_topmetal2_space_beside_wide_line(tmp_path, space, run_length, failing):
    result, findings, _ = beside(tmp_path, "TopMetal2", 5.1, space, run_length, 2.0, wide_length=51)
    assert result.returncode == (1 if failing else 0), result.stdout
    assert rules_found(findings) == (["TM2.bR"] if failing else [])


def test_topmetal2_wide_line_inside_ind_is_not_judged(tmp_path):
    gds = draw(tmp_path / "ind.gds", {
        "TopMetal2.drawing": [(0, 0, 51, 5.1), (0, 10.09, 51, 12.09)],
        "IND.drawing": [(-1, -1, 52, 6)],
    })
    result, findings, counts = run(gds)
    assert result.returncode == 0, result.stdout
    assert counts[("TopMetal2", "TM2.bR")] == 0


# REPORTED SPACE, RUN AND PLACE
def test_reported_space_run_and_place_by_hand(tmp_path):
    # wide line y 1.0..1.5 from x 2.0 to 8.0, narrow line y 1.7..1.86 from x 3.0 to 5.5
    # space = 1.7 - 1.5 = 0.2 um, run = 5.5 - 3.0 = 2.5 um,
    # centre = ((3.0 + 5.5) / 2, (1.5 + 1.7) / 2) = (4.25, 1.6) um
    gds = draw(tmp_path / "hand.gds", {"Metal1.drawing": [(2.0, 1.0, 8.0, 1.5), (3.0, 1.7, 5.5, 1.86)]})
    result, findings, _ = run(gds)
    assert result.returncode == 1, result.stdout
    assert len(findings) == 1
    layer, rule, space, run_length, x, y = findings[0]
    assert (layer, rule) == ("Metal1", "M1.e")
    assert space == pytest.approx(0.2, abs=1e-6)
    assert run_length == pytest.approx(2.5, abs=1e-6)
    assert (x, y) == (pytest.approx(4.25, abs=1e-6), pytest.approx(1.6, abs=1e-6))


@pytest.mark.parametrize("order", ["near first", "far first"])
def test_two_violations_of_unequal_space(tmp_path, order):
    # narrow lines of 2 um at 0.19 um (x 1..3) and 0.21 um (x 10..12) above a wide line y 0..0.5
    near = (1, 0.69, 3, 0.85)
    far = (10, 0.71, 12, 0.87)
    if order == "far first":
        near, far = (10, 0.69, 12, 0.85), (1, 0.71, 3, 0.87)
    gds = draw(tmp_path / "two.gds", {"Metal1.drawing": [far, (0, 0, 13, 0.5), near]})
    result, findings, counts = run(gds)
    assert result.returncode == 1, result.stdout
    assert counts[("Metal1", "M1.e")] == 2
    reported = sorted((space, x, y) for _, _, space, _, x, y in findings)
    assert reported == [
        (pytest.approx(0.19, abs=1e-6), pytest.approx((near[0] + near[2]) / 2, abs=1e-6), pytest.approx(0.595, abs=1e-6)),
        (pytest.approx(0.21, abs=1e-6), pytest.approx((far[0] + far[2]) / 2, abs=1e-6), pytest.approx(0.605, abs=1e-6)),
    ]


# OWN WIDE PART
def test_one_polygon_with_narrow_stubs_is_clean(tmp_path):
    # a wide body with a narrow stub, an L arm and two prongs; every edge of the wide part touches
    # or lies on the metal's own edges, and no space is under 0.22 um
    gds = draw(tmp_path / "stubs.gds", {"Metal1.drawing": [
        (0, 0, 5, 1), (2, 1, 2.16, 3), (0, 1, 0.16, 3), (4.84, 1, 5, 3), (5, 0.2, 7, 0.36)]})
    result, findings, _ = run(gds)
    assert result.returncode == 0, result.stdout
    assert findings == []


def test_notch_of_a_wide_polygon(tmp_path):
    # a 5 x 5 um plate with a slot 0.2 um wide and 2 um deep, drawn as two plates and a bottom
    gds = draw(tmp_path / "notch.gds", {"Metal1.drawing": [(0, 0, 5, 3), (0, 3, 2, 5), (2.2, 3, 5, 5)]})
    result, findings, _ = run(gds)
    assert result.returncode == 1, result.stdout
    assert len(findings) == 1
    _, rule, space, run_length, x, y = findings[0]
    assert rule == "M1.e"
    assert (space, run_length) == (pytest.approx(0.2, abs=1e-6), pytest.approx(2.0, abs=1e-6))
    assert (x, y) == (pytest.approx(2.1, abs=1e-6), pytest.approx(4.0, abs=1e-6))


def test_notch_between_wide_body_and_narrow_arm(tmp_path):
    gds = draw(tmp_path / "arm.gds", {"Metal1.drawing": [(0, 0, 3, 0.5), (0, 0.5, 0.16, 0.7), (0, 0.7, 3, 0.86)]})
    result, findings, _ = run(gds)
    assert result.returncode == 1, result.stdout
    assert [(finding[1], finding[2]) for finding in findings] == [("M1.e", pytest.approx(0.2, abs=1e-6))]


def test_two_wide_lines_are_reported_once(tmp_path):
    gds = draw(tmp_path / "pair.gds", {"Metal1.drawing": [(0, 0, 2, 0.31), (0, 0.51, 2, 0.82)]})
    result, findings, counts = run(gds)
    assert result.returncode == 1, result.stdout
    assert counts[("Metal1", "M1.e")] == 1
    assert findings[0][2:4] == (pytest.approx(0.2, abs=1e-6), pytest.approx(2.0, abs=1e-6))


def test_wide_part_drops_a_line_of_exactly_the_limit():
    lines = db.Region()
    lines.insert(db.Box(0, 0, 2000, 300))
    lines.insert(db.Box(0, 1000, 2000, 1301))
    assert [polygon.bbox() for polygon in wide_space.wide_part(lines, 300).each()] == [db.Box(0, 1000, 2000, 1301)]


def test_hierarchy_is_flattened_and_merged(tmp_path):
    # the wide line is two abutting 0.155 um halves in the top cell, the narrow line sits in a child
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("lna_core")
    child = layout.create_cell("strap")
    metal = layout.layer(*LAYERS["Metal1.drawing"])
    top.shapes(metal).insert(db.DBox(0, 0, 2, 0.155))
    top.shapes(metal).insert(db.DBox(0, 0.155, 2, 0.31))
    child.shapes(metal).insert(db.DBox(0, 0, 2, 0.16))
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(0, 0.52)))
    layout.write(str(tmp_path / "tree.gds"))
    result, findings, _ = run(tmp_path / "tree.gds")
    assert result.returncode == 1, result.stdout
    assert [(finding[1], finding[2]) for finding in findings] == [("M1.e", pytest.approx(0.21, abs=1e-6))]


def test_summary_gives_every_rule_and_the_least_space(tmp_path):
    result, findings, counts = beside(tmp_path, "Metal1", 0.31, 0.30, 2.0, 0.16)
    assert result.returncode == 0, result.stdout
    assert set(counts) == {(rule.layer, rule.name) for rule in wide_space.RULES}
    assert set(counts.values()) == {0}
    assert "Metal1 M1.e: 0 violation(s)" in result.stdout
    assert "least space 0.300 um" in result.stdout


# INPUTS THAT CANNOT BE USED
def assert_cannot_run(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "wide_space: FAIL, cannot run" in result.stdout
    assert "PASS" not in result.stdout


def test_missing_gds(tmp_path):
    result, _, _ = run(tmp_path / "absent.gds")
    assert_cannot_run(result)


def test_missing_cell(tmp_path):
    gds = draw(tmp_path / "other.gds", {"Metal1.drawing": [(0, 0, 2, 0.31)]}, cell="other")
    result, _, _ = run(gds)
    assert_cannot_run(result)
    assert run(gds, "--cell", "other")[0].returncode == 0


def test_garbled_layer_table(tmp_path):
    gds = draw(tmp_path / "clean.gds", {"Metal1.drawing": [(0, 0, 2, 0.31)]})
    table = tmp_path / "garbled.lyp"
    table.write_text("<layer-properties><properties><name>Metal1.drawing</name><source>eight</source>")
    result, _, _ = run(gds, environment=dict(os.environ, KIT_LAYERS=str(table)))
    assert_cannot_run(result)


def test_layer_table_without_a_judged_layer(tmp_path):
    gds = draw(tmp_path / "clean.gds", {"Metal1.drawing": [(0, 0, 2, 0.31)]})
    table = tmp_path / "short.lyp"
    table.write_text("".join(
        f"<properties><name>{name}</name><source>{layer}/{datatype}@1</source></properties>\n"
        for name, (layer, datatype) in LAYERS.items() if name != "TopMetal2.drawing"))
    result, _, _ = run(gds, environment=dict(os.environ, KIT_LAYERS=str(table)))
    assert_cannot_run(result)
    assert "TopMetal2.drawing" in result.stderr
