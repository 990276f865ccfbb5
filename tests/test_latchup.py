import math
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout/checks/latchup.py"
sys.path.insert(0, str(SCRIPT.parent))
import kit  # noqa: E402
import latchup  # noqa: E402

LAYERS = kit.kit_layers()
FARTHEST = re.compile(r"farthest N\+ from a tie: \((-?[\d.]+), (-?[\d.]+)\) um at ([\d.]+) um, bound ([\d.]+) um")
SLACK = 0.012  # um, a little over the finest cell's diagonal


# DRAWING
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("lna_core")

    def box(self, name, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))

    def nplus(self, x1, y1, x2, y2):
        self.box("Activ.drawing", x1, y1, x2, y2)

    def island(self, x1, y1, x2, y2):
        self.box("Activ.drawing", x1, y1, x2, y2)
        self.box("pSD.drawing", x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.island(x1, y1, x2, y2)
        x, y = (x1 + x2) / 2, (y1 + y2) / 2
        self.box("Cont.drawing", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    def write(self, path):
        self.layout.write(str(path))
        return path


def run(gds, *arguments, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60, env=environment)


def farthest(result):
    match = FARTHEST.search(result.stdout)
    assert match, result.stdout + result.stderr
    x, y, sampled, bound = map(float, match.groups())
    assert sampled <= bound <= sampled + SLACK
    return x, y, sampled, bound


def findings(result):
    return [line for line in result.stdout.splitlines() if ": finding: " in line]


# LIMIT
@pytest.mark.parametrize("space, code", [(19.9, 0), (20.1, 1)])
def test_limit(tmp_path, space, code):
    # the far edge of the N+ box is space from the tie's right edge at x = 2
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    drawing.nplus(1 + space, 0, 2 + space, 2)
    result = run(drawing.write(tmp_path / "limit.gds"))
    assert result.returncode == code, result.stdout + result.stderr
    x, _, sampled, _ = farthest(result)
    assert x == pytest.approx(2 + space, abs=0.001)
    assert sampled == pytest.approx(space, abs=0.001)
    assert len(findings(result)) == (code == 1)


# HAND CALCULATIONS
def test_corner_distance(tmp_path):
    # corner (5, 6) of the N+ box is (3, 4) um from the tie's corner (2, 2): sqrt(3^2 + 4^2) = 5 um
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    drawing.nplus(4, 5, 5, 6)
    result = run(drawing.write(tmp_path / "corner.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    x, y, sampled, bound = farthest(result)
    assert (x, y) == pytest.approx((5, 6), abs=0.001)
    assert sampled == pytest.approx(5.0, abs=0.001)
    assert 5.0 <= bound


def test_strip_between_two_ties(tmp_path):
    # N+ strip from x = 2 to 32 with ties beyond both ends: the middle x = 17 is 15 um from each
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    drawing.nplus(2, 0, 32, 2)
    drawing.tie(32, 0, 34, 2)
    result = run(drawing.write(tmp_path / "strip.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    x, y, sampled, bound = farthest(result)
    assert x == pytest.approx(17, abs=0.01)
    assert 0 <= y <= 2
    assert sampled == pytest.approx(15, abs=0.01)
    assert 15 <= bound


# WORST OF SEVERAL
@pytest.mark.parametrize("right, left", [(8, 12), (12, 8)])
def test_farther_part_reported(tmp_path, right, left):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    drawing.nplus(1 + right, 0, 2 + right, 2)
    drawing.nplus(-left, 0, 1 - left, 2)
    result = run(drawing.write(tmp_path / "two.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    x, _, sampled, _ = farthest(result)
    assert sampled == pytest.approx(12, abs=0.001)
    assert x == pytest.approx(14 if right > left else -12, abs=0.001)


@pytest.mark.parametrize("right, left", [(21, 25), (25, 21)])
def test_each_part_past_the_limit(tmp_path, right, left):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    drawing.nplus(1 + right, 0, 2 + right, 2)
    drawing.nplus(-left, 0, 1 - left, 2)
    result = run(drawing.write(tmp_path / "two.gds"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert farthest(result)[2] == pytest.approx(25, abs=0.001)
    reported = sorted(float(re.search(r"is ([\d.]+) um from the nearest tie", line)[1])
                      for line in findings(result))
    assert reported == pytest.approx([21, 25], abs=0.001)


# WHAT COUNTS
def test_island_without_cont_is_not_a_tie(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    drawing.nplus(26, 0, 27, 2)
    drawing.island(24, 0, 25, 2)
    result = run(drawing.write(tmp_path / "island.gds"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert farthest(result)[2] == pytest.approx(25, abs=0.001)
    assert "1 p+ island(s) without Cont" in result.stdout


def test_nplus_in_nwell_ignored(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    drawing.nplus(5, 0, 7, 2)
    drawing.nplus(40, 0, 42, 2)
    drawing.box("NWell.drawing", 38, -2, 44, 4)
    result = run(drawing.write(tmp_path / "nwell.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert farthest(result)[2] == pytest.approx(5, abs=0.001)
    assert "1 N+ part(s)" in result.stdout


def test_no_tie_is_a_finding(tmp_path):
    drawing = Drawing()
    drawing.island(0, 0, 2, 2)
    drawing.nplus(5, 0, 7, 2)
    result = run(drawing.write(tmp_path / "untied.gds"))
    assert result.returncode == 1, result.stdout + result.stderr
    assert "no substrate tie, distance infinite" in findings(result)[0]


def test_no_nplus_passes_and_says_so(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    result = run(drawing.write(tmp_path / "empty.gds"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "no N+ Activ outside NWell in lna_core, nothing to judge" in result.stdout


# CANNOT RUN
def simple(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, 2, 2)
    drawing.nplus(4, 0, 5, 2)
    return drawing.write(tmp_path / "simple.gds")


def table(path, names):
    entries = "".join(f"<properties><name>{name}</name><source>{LAYERS[name][0]}/{LAYERS[name][1]}</source>"
                      "</properties>\n" for name in names)
    path.write_text(f"<layer-properties>\n{entries}</layer-properties>\n")
    return path


def cannot_run(result):
    assert result.returncode == 2, result.stdout + result.stderr
    assert "FAIL, cannot run" in result.stdout


def test_missing_gds(tmp_path):
    cannot_run(run(tmp_path / "absent.gds"))


def test_missing_cell(tmp_path):
    cannot_run(run(simple(tmp_path), "--cell", "absent"))


def test_garbled_layer_table(tmp_path):
    garbled = tmp_path / "garbled.lyp"
    garbled.write_text("<layer-properties><properties><name>Activ.drawing</name><source>Activ</source>"
                       "</properties></layer-properties>\n")
    cannot_run(run(simple(tmp_path), environment=dict(os.environ, KIT_LAYERS=str(garbled))))


def test_layer_table_without_psd(tmp_path):
    short = table(tmp_path / "short.lyp", ["Activ.drawing", "NWell.drawing", "Cont.drawing"])
    cannot_run(run(simple(tmp_path), environment=dict(os.environ, KIT_LAYERS=str(short))))


def test_unreadable_layer_table(tmp_path):
    cannot_run(run(simple(tmp_path), environment=dict(os.environ, KIT_LAYERS=str(tmp_path / "absent.lyp"))))


# SEARCH
def test_distance_to_segment():
    edges = np.array([[0.0, 0.0, 10.0, 0.0]])
    points = np.array([[5.0, 3.0], [13.0, 4.0], [-6.0, -8.0]])
    assert latchup.distances(points, edges) == pytest.approx([3.0, 5.0, 10.0])
    assert math.isinf(latchup.distances(points, edges[:0])[0])
