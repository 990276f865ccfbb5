import re
import subprocess
import sys

import klayout.db as db
import pytest

from project import ROOT, copy_project, make

SIZES = "design/mixer_core.sizes.tcl"
GDS = "build/gds/mixer_core.gds"
PORTS = ["RF", "LOP", "LON", "IFP", "IFN", "VDD", "VSS"]
METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5", 126: "TopMetal1", 134: "TopMetal2"}
LABEL = 25  # datatype of the metals' text layers in the kit's layer map
AXIS_PARTS = ("Cbias", "Rtop", "Rbot")
MARGIN = 1500  # nm around the axis parts, which are not mirrored


def build(project, home, edits=()):
    """Edits the sizes file and builds the mixer's layout and LEF. An edit is a pair of old and new
    text, or a function of the whole text."""
    sizes = project / SIZES
    text = sizes.read_text()
    for edit in edits:
        if callable(edit):
            text = edit(text)
            continue
        old, new = edit
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    sizes.write_text(text)
    # -o sizes keeps make from writing the sizes file again from the record
    return make(project, home, "-o", "sizes", "layout-mixer_core", "lef-mixer_core")


def read_top(path):
    layout = db.Layout()
    layout.read(str(path))
    assert [cell.name for cell in layout.top_cells()] == ["mixer_core"]
    return layout, layout.top_cells()[0]


def labels(path):
    layout, top = read_top(path)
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


def asymmetry(path, shift=None, unmirrored=()):
    """Layers whose shapes differ from their mirror image about the middle of the cell, with the box
    of the difference. A window from the divider and Cbias up to the top edge is left out, and so are
    the cells named in unmirrored. shift moves every instance of one cell by (name, dx) in nm first."""
    layout, top = read_top(path)
    if shift:
        name, dx = shift
        for instance in top.each_inst():
            if instance.cell.name == name:
                instance.transform(db.Trans(dx, 0))
    outline = top.bbox()
    mirror = db.Trans(db.Trans.M90, outline.left + outline.right, 0)

    def boxes(names):
        region = db.Region([instance.bbox().enlarged(MARGIN, MARGIN) for instance in top.each_inst()
                            if instance.cell.name in names])
        return region + region.transformed(mirror)

    axis_parts = boxes(AXIS_PARTS)
    assert axis_parts.count() == 2 * len(AXIS_PARTS)
    axis_parts = axis_parts.bbox()
    window = db.Region(db.Box(axis_parts.left, axis_parts.bottom, axis_parts.right, outline.top)) + boxes(unmirrored)
    found = {}
    for index in layout.layer_indexes():
        region = db.Region(top.begin_shapes_rec(index)).merged()
        difference = (region ^ region.transformed(mirror)) - window
        if not difference.is_empty():
            found[str(layout.get_info(index))] = difference.bbox()
    return found


def instances(path, name):
    _, top = read_top(path)
    return sum(1 for instance in top.each_inst() if instance.cell.name == name)


def scaled(name, factor):
    """An edit that multiplies the length of resistor name by factor."""
    def edit(text):
        pattern = rf"(set sizes\({name},l\) )([0-9.]+)u"
        assert len(re.findall(pattern, text)) == 1, name
        return re.sub(pattern, lambda match: f"{match[1]}{factor * float(match[2]):g}u", text)
    return edit


def layout_checks(project):
    for check in ("latchup", "wide_space"):
        result = subprocess.run([sys.executable, str(project / "layout/checks" / f"{check}.py"), str(project / GDS),
                                 "--cell", "mixer_core"], capture_output=True, text=True, timeout=600)
        assert result.returncode == 0, result.stdout + result.stderr
        assert f"{check}: PASS" in result.stdout


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    project = copy_project(tmp_path_factory.mktemp("project"))
    result = build(project, tmp_path_factory.mktemp("home"))
    assert result.returncode == 0, result.stdout + result.stderr
    return project


def test_every_port_labelled_once_on_metal(built):
    found = labels(built / GDS)
    assert sorted(found) == sorted(PORTS)
    for port in PORTS:
        assert len(found[port]) == 1, f"{port}: {found[port]}"
        metal, on_metal = found[port][0]
        assert on_metal, f"{port} is labelled on {metal} where no {metal} is drawn"


def test_switch_sides_are_mirror_images(built):
    assert asymmetry(built / GDS) == {}
    # Crf has an even count in the record, so it is two mirrored halves of one cell.
    assert instances(built / GDS, "Crf") == 2


def test_one_grid_step_off_the_mirror_is_found(built):
    found = asymmetry(built / GDS, shift=("M2", 5))
    assert "1/0" in found  # Activ of the switch
    assert asymmetry(built / GDS, shift=("Crf", 5)) != {}
    assert asymmetry(built / GDS, shift=("Crf", 5), unmirrored=("Crf",)) == {}


def test_lef_has_every_port(built):
    text = (built / "build/lef/mixer_core.lef").read_text()
    assert sorted(re.findall(r"^\s*PIN (\S+)", text, re.M)) == sorted(PORTS)


# An odd Crf is one array centred on the axis, with its bottom-plate strips on one side.
@pytest.mark.parametrize("name, edits, crf_cells", [
    ("ten fingers", [("sizes(M1,ng) 20", "sizes(M1,ng) 10"), ("sizes(M1,w) 40u", "sizes(M1,w) 20u"),
                     ("sizes(M2,ng) 20", "sizes(M2,ng) 10"), ("sizes(M2,w) 40u", "sizes(M2,w) 20u")], 2),
    ("thirty fingers", [("sizes(M1,ng) 20", "sizes(M1,ng) 30"), ("sizes(M1,w) 40u", "sizes(M1,w) 60u"),
                        ("sizes(M2,ng) 20", "sizes(M2,ng) 30"), ("sizes(M2,w) 40u", "sizes(M2,w) 60u")], 2),
    ("resistors twice as long", [scaled(name, 2) for name in ("Rg1", "Rg2", "Rtop", "Rbot")], 2),
    ("odd Crf count", [("sizes(Crf,m) 4", "sizes(Crf,m) 3")], 1),
    ("two Clo units", [("sizes(Clo1,m) 1", "sizes(Clo1,m) 2"), ("sizes(Clo2,m) 1", "sizes(Clo2,m) 2")], 2),
])
def test_other_sizes_build_mirrored(tmp_path, name, edits, crf_cells):
    project = copy_project(tmp_path / "project")
    result = build(project, tmp_path / "home", edits)
    assert result.returncode == 0, result.stdout + result.stderr
    assert asymmetry(project / GDS, unmirrored=("Crf",) if crf_cells == 1 else ()) == {}
    assert instances(project / GDS, "Crf") == crf_cells
    assert sorted(labels(project / GDS)) == sorted(PORTS)
    layout_checks(project)


@pytest.mark.parametrize("edits", [
    [("sizes(M1,ng) 20", "sizes(M1,ng) 10"), ("sizes(M1,w) 40u", "sizes(M1,w) 20u")],
    [("sizes(M2,ng) 20", "sizes(M2,ng) 10"), ("sizes(M2,w) 40u", "sizes(M2,w) 20u")],
    [scaled("Rg1", 1.5)],
    [scaled("Rg2", 1.5)],
], ids=["M1 smaller", "M2 smaller", "Rg1 longer", "Rg2 longer"])
def test_unequal_sides_build(tmp_path, edits):
    project = copy_project(tmp_path / "project")
    result = build(project, tmp_path / "home", edits)
    assert result.returncode == 0, result.stdout + result.stderr
    assert asymmetry(project / GDS) != {}
    assert sorted(labels(project / GDS)) == sorted(PORTS)
    layout_checks(project)


def test_missing_sizes_file_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / SIZES).unlink()
    result = make(project, tmp_path / "home", "-o", "sizes", "layout-mixer_core")
    assert result.returncode != 0
    assert "mixer_core.sizes.tcl" in result.stdout + result.stderr
    assert not (project / GDS).exists()


@pytest.mark.parametrize("garble, says", [
    (("set sizes(M1,wf) 2u", "set sizes(M1,wf) 2q"), "not a length"),
    (("set sizes(Crf,m) 4", "set sizes(Crf,m) four"), "not a whole number"),
    (("set sizes(Rg2,l)", "set sizes(Rg2,l"), "device kind of Rg2"),
    (("set sizes(M2,w) 40u", "set sizes(M2,w) 41u"), "not ng x wf"),
    (lambda text: re.sub(r"set sizes\(Cbias,\w+\) \S+\n", "", text), "the floorplan places"),
])
def test_garbled_sizes_file_fails(tmp_path, garble, says):
    project = copy_project(tmp_path / "project")
    result = build(project, tmp_path / "home", [garble])
    assert result.returncode != 0, result.stdout
    assert says in result.stdout + result.stderr
    assert not (project / GDS).exists()


def test_shared_drawing_script_missing_fails(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / "layout/common/devices.tcl").unlink()
    result = build(project, tmp_path / "home")
    assert result.returncode != 0
    assert "devices.tcl" in result.stderr
    assert not (project / GDS).exists()


def test_fault_patch_applies_to_a_clean_copy(tmp_path):
    project = copy_project(tmp_path / "project")
    patch = ROOT / "tests/faults/if_short.patch"
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=project,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
