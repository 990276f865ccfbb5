import os
import re
import subprocess
import sys
from pathlib import Path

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
    """Applies the edits (functions of the text) to the sizes file and builds the mixer's layout and LEF."""
    sizes = project / SIZES
    text = sizes.read_text()
    for edit in edits:
        text = edit(text)
    sizes.write_text(text)
    # -o sizes keeps make from writing the sizes file again from the record
    return make(project, home, "-o", "sizes", "layout-mixer_core", "lef-mixer_core")


# SIZE EDITS
# They read the values they change, so that they hold for whatever record the sizing tool writes.
def size(text, name, key):
    values = re.findall(rf"^set sizes\({name},{key}\) (\S+)$", text, re.M)
    assert len(values) == 1, f"{name},{key}"
    return values[0]


def length(text, name, key):
    return float(size(text, name, key).removesuffix("u"))


def setting(name, key, value):
    """An edit that sets name,key to value, or to value(text) when value is a function."""
    def edit(text):
        size(text, name, key)
        new = value(text) if callable(value) else value
        return re.sub(rf"^(set sizes\({name},{key}\) )\S+$", lambda match: match[1] + new, text, flags=re.M)
    return edit


def scaled(name, factor):
    """An edit that multiplies the length of resistor name by factor."""
    return setting(name, "l", lambda text: f"{factor * length(text, name, 'l'):g}u")


def fingers(name, number):
    """Edits that give switch name number fingers of its finger width."""
    return [setting(name, "ng", str(number)),
            setting(name, "w", lambda text: f"{number * length(text, name, 'wf'):g}u")]


def finger_width(name, width):
    return [setting(name, "wf", f"{width:g}u"),
            setting(name, "w", lambda text: f"{int(size(text, name, 'ng')) * width:g}u")]


def cap_side(name, factor):
    """An edit that scales both sides of cap name, kept on the 0.01 um grid."""
    return [setting(name, key, lambda text, key=key: f"{round(factor * length(text, name, key), 2):g}u")
            for key in ("w", "l")]


def crf_cells(text):
    """Cells of Crf in the top cell: two mirrored halves for an even count, one array otherwise."""
    return 1 if int(size(text, "Crf", "m")) % 2 else 2


def device(instance):
    """The device an instance places; every cell under the top carries the block's name first."""
    return instance.cell.name.removeprefix("mixer_core_")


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
            if device(instance) == name:
                instance.transform(db.Trans(dx, 0))
    outline = top.bbox()
    mirror = db.Trans(db.Trans.M90, outline.left + outline.right, 0)

    def boxes(names):
        region = db.Region([instance.bbox().enlarged(MARGIN, MARGIN) for instance in top.each_inst()
                            if device(instance) in names])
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
    return sum(1 for instance in top.each_inst() if device(instance) == name)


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
    cells = crf_cells((built / SIZES).read_text())
    assert asymmetry(built / GDS, unmirrored=("Crf",) if cells == 1 else ()) == {}
    assert instances(built / GDS, "Crf") == cells


def test_one_grid_step_off_the_mirror_is_found(built):
    found = asymmetry(built / GDS, shift=("M2", 5))
    assert "1/0" in found  # Activ of the switch
    assert asymmetry(built / GDS, shift=("Crf", 5)) != {}
    assert asymmetry(built / GDS, shift=("Crf", 5), unmirrored=("Crf",)) == {}


def test_cells_carry_the_block_name_and_none_is_the_lna_s(built, tmp_path):
    layout, top = read_top(built / GDS)
    names = {cell.name for cell in layout.each_cell()} - {"mixer_core"}
    assert names and all(name.startswith("mixer_core_") for name in names), sorted(names)
    result = make(built, tmp_path / "home", "-o", "sizes", "layout-lna_core")
    assert result.returncode == 0, result.stdout + result.stderr
    lna = db.Layout()
    lna.read(str(built / "build/gds/lna_core.gds"))
    assert not names & {cell.name for cell in lna.each_cell()}

    # both blocks read into one layout keep their own M1
    both = db.Layout()
    both.read(str(built / "build/gds/lna_core.gds"))
    both.read(str(built / GDS))
    assert both.cell("mixer_core_M1").bbox() == layout.cell("mixer_core_M1").bbox()
    assert both.cell("M1").bbox() == lna.cell("M1").bbox()


def test_lef_has_every_port(built):
    text = (built / "build/lef/mixer_core.lef").read_text()
    assert sorted(re.findall(r"^\s*PIN (\S+)", text, re.M)) == sorted(PORTS)


# An odd Crf is one array centred on the axis, with its bottom-plate strips on one side.
@pytest.mark.parametrize("edits", [
    fingers("M1", 10) + fingers("M2", 10),
    fingers("M1", 30) + fingers("M2", 30),
    [scaled(name, 2) for name in ("Rg1", "Rg2", "Rtop", "Rbot")],
    [setting("Crf", "m", "3")],
    [setting("Crf", "m", "4")],
    [setting("Clo1", "m", "2"), setting("Clo2", "m", "2")],
], ids=["ten fingers", "thirty fingers", "resistors twice as long", "odd Crf count", "even Crf count",
        "two Clo units"])
def test_other_sizes_build_mirrored(tmp_path, edits):
    project = copy_project(tmp_path / "project")
    result = build(project, tmp_path / "home", edits)
    assert result.returncode == 0, result.stdout + result.stderr
    cells = crf_cells((project / SIZES).read_text())
    assert asymmetry(project / GDS, unmirrored=("Crf",) if cells == 1 else ()) == {}
    assert instances(project / GDS, "Crf") == cells
    assert sorted(labels(project / GDS)) == sorted(PORTS)
    layout_checks(project)


@pytest.mark.parametrize("edits", [
    fingers("M1", 10),
    fingers("M2", 10),
    finger_width("M1", 3),
    finger_width("M2", 3),
    [scaled("Rg1", 1.5)],
    [scaled("Rg2", 1.5)],
    cap_side("Clo1", 0.8),
    cap_side("Clo2", 0.8),
], ids=["M1 fewer fingers", "M2 fewer fingers", "M1 wider fingers", "M2 wider fingers", "Rg1 longer",
        "Rg2 longer", "Clo1 smaller", "Clo2 smaller"])
def test_unequal_sides_build(tmp_path, edits):
    project = copy_project(tmp_path / "project")
    result = build(project, tmp_path / "home", edits)
    assert result.returncode == 0, result.stdout + result.stderr
    assert asymmetry(project / GDS, unmirrored=("Crf",)) != {}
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
    (setting("M1", "wf", "2q"), "not a length"),
    (setting("Crf", "m", "four"), "not a whole number"),
    (lambda text: text.replace("set sizes(Rg2,l)", "set sizes(Rg2,l"), "device kind of Rg2"),
    (setting("M2", "w", lambda text: f"{length(text, 'M2', 'w') + 1:g}u"), "not ng x wf"),
    (lambda text: re.sub(r"set sizes\(Cbias,\w+\) \S+\n", "", text), "the floorplan places"),
], ids=["unit", "count", "bracket", "total width", "device missing"])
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


def test_another_kits_magic_rc_fails_clearly(tmp_path):
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/magic/sky130A.magicrc"
    assert rc.exists(), f"{rc} is missing"
    environment = dict(os.environ, SIZES=str(ROOT / SIZES), DEVICE_DIR=str(tmp_path / "devices"), HOME=str(tmp_path))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), "layout/mixer_core/devices.tcl"],
                            cwd=ROOT, env=environment, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                            timeout=300)
    assert result.returncode != 0
    assert "ihp-sg13g2 generator sg13_lv_nmos is not loaded" in result.stderr
    assert not (tmp_path / "devices").exists() or not any((tmp_path / "devices").iterdir())
