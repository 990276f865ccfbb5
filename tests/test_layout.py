import re
from pathlib import Path

import klayout.db as db
import pytest

from project import copy_project, make

ROOT = Path(__file__).resolve().parents[1]
SIZES = "design/lna_core.sizes.tcl"
GDS = "build/gds/lna_core.gds"
PORTS = ["RFIN", "S1", "D1", "S2", "D2", "RFOUT", "VDD", "VSS"]
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
LABEL = 25  # datatype of the metals' text layers in the kit's layer map


def make_layout(project, home):
    # -o sizes keeps make from writing the sizes file again from the record
    return make(project, home, "-o", "sizes", "layout")


def metal_labels(path):
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["lna_core"]
    top = tops[0]
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if not shape.is_text():
                continue
            assert info.layer in METALS and info.datatype == LABEL, f"{shape.text.string} on {info}"
            drawn = db.Region(top.begin_shapes_rec(layout.layer(info.layer, 0)))
            point = shape.text.position()
            on_metal = drawn.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() > 0
            found.setdefault(shape.text.string, []).append((METALS[info.layer], on_metal))
    return found


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    project = copy_project(tmp_path_factory.mktemp("project"))
    result = make_layout(project, tmp_path_factory.mktemp("home"))
    assert result.returncode == 0, result.stdout + result.stderr
    return project


def test_top_cell_and_port_labels(built):
    labels = metal_labels(built / GDS)
    assert sorted(labels) == sorted(PORTS)
    for port in PORTS:
        assert len(labels[port]) == 1, f"{port}: {labels[port]}"
        metal, on_metal = labels[port][0]
        assert on_metal, f"{port} is labelled on {metal} where no {metal} is drawn"


def test_rf_ports_on_top_metal_at_the_edge(built):
    layout = db.Layout()
    layout.read(str(built / GDS))
    top = layout.cell("lna_core")
    outline = top.bbox()
    edge = 1000  # nm
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text.string in ("RFIN", "RFOUT", "S1", "D1", "S2", "D2"):
                point = shape.text.position()
                assert layout.get_info(index).layer == 134
                assert min(point.x - outline.left, outline.right - point.x,
                           point.y - outline.bottom, outline.top - point.y) <= edge, shape.text.string


def test_device_cells_follow_the_sizes(built):
    layout = db.Layout()
    layout.read(str(built / GDS))
    sizes = dict(re.findall(r"set sizes\((\w+,\w+)\) (\S+)", (built / SIZES).read_text()))
    mim = layout.layer(36, 0)
    for name in ("Cin", "Cc", "Cb2", "Cdec"):
        units = db.Region(layout.cell(name).begin_shapes_rec(mim)).merged().count()
        assert units == int(sizes[f"{name},m"]), name
    gates = layout.layer(5, 0)
    active = layout.layer(1, 0)
    for name in ("M1", "M2"):
        cell = layout.cell(name)
        channels = (db.Region(cell.begin_shapes_rec(gates)) & db.Region(cell.begin_shapes_rec(active))).merged()
        assert channels.count() == int(sizes[f"{name},ng"]), name


def test_layout_checks_pass_on_the_built_block(built, tmp_path):
    result = make(built, tmp_path / "home", "check-layout")
    assert result.returncode == 0, result.stdout + result.stderr
    for check in ("guard_ring", "latchup", "wide_space"):
        assert f"{check}: PASS" in result.stdout
    assert "guard_ring: guard ring of M1: net VSS" in result.stdout


def test_layout_checks_fail_without_a_gds(tmp_path):
    project = copy_project(tmp_path / "project")
    result = make(project, tmp_path / "home", "check-layout")
    assert result.returncode != 0
    for check in ("guard_ring", "latchup", "wide_space"):
        assert f"{check}: FAIL, cannot run" in result.stdout


def test_missing_sizes_file_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / SIZES).unlink()
    result = make_layout(project, tmp_path / "home")
    assert result.returncode != 0
    assert "lna_core.sizes.tcl" in result.stdout + result.stderr
    assert not (project / GDS).exists()


@pytest.mark.parametrize("garble", [
    ("set sizes(M1,wf) 2u", "set sizes(M1,wf) 2q"),
    ("set sizes(Cdec,m) 8", "set sizes(Cdec,m) eight"),
    ("set sizes(M2,ng)", "set sizes(M2,ng"),
])
def test_garbled_sizes_file_fails(tmp_path, garble):
    project = copy_project(tmp_path / "project")
    sizes = project / SIZES
    text = sizes.read_text()
    old, new = garble
    assert old in text
    sizes.write_text(text.replace(old, new, 1))
    result = make_layout(project, tmp_path / "home")
    assert result.returncode != 0, result.stdout
    assert not (project / GDS).exists()
