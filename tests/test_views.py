import re
from pathlib import Path

import klayout.db as db
import pytest

from project import copy_project, make

ROOT = Path(__file__).resolve().parents[1]
GDS = "build/gds/lna_core.gds"
LEF = "build/lef/lna_core.lef"
DIRECTIONS = {"RFIN": "INPUT", "RFOUT": "OUTPUT", "S1": "INOUT", "D1": "INOUT", "S2": "INOUT",
              "D2": "INOUT", "VDD": "INOUT", "VSS": "INOUT"}


def pins(text):
    found = {}
    for name, body in re.findall(r"^\s*PIN (\S+)\n(.*?)^\s*END \1", text, re.MULTILINE | re.DOTALL):
        direction = re.search(r"DIRECTION (\S+) ;", body)
        found[name] = direction.group(1) if direction else None
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    project = copy_project(tmp_path_factory.mktemp("project"))
    result = make(project, tmp_path_factory.mktemp("home"), "lef")
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    return project


def test_lef_pins_and_directions(built):
    assert pins((built / LEF).read_text()) == DIRECTIONS


def test_committed_lef_is_current(built):
    assert (ROOT / "views/lna_core.lef").read_text() == (built / LEF).read_text(), \
        "run 'make views' and commit the result"


def test_missing_gds_fails(built, tmp_path):
    project = copy_project(tmp_path / "project")
    result = make(project, tmp_path / "home", "lef-lna_core", "-o", "layout-lna_core")
    assert result.returncode != 0
    assert not (project / LEF).exists()


def test_gds_without_labels_fails(built, tmp_path):
    project = copy_project(tmp_path / "project")
    layout = db.Layout()
    layout.read(str(built / GDS))
    top = layout.cell("lna_core")
    for index in layout.layer_indexes():
        texts = [shape for shape in top.shapes(index).each() if shape.is_text()]
        for shape in texts:
            top.shapes(index).erase(shape)
    (project / "build/gds").mkdir(parents=True)
    layout.write(str(project / GDS))
    result = make(project, tmp_path / "home", "lef-lna_core", "-o", "layout-lna_core")
    assert result.returncode != 0
    assert "ports found" in result.stderr


def test_garbled_gds_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / "build/gds").mkdir(parents=True)
    (project / GDS).write_bytes(b"not a stream file\n" * 10)
    result = make(project, tmp_path / "home", "lef-lna_core", "-o", "layout-lna_core")
    assert result.returncode != 0
    assert not (project / LEF).exists()
