import json
import re
import subprocess

import pytest

from dhatura_sizer import datasheet, handover
from project import ROOT

VIEWS = ROOT / "views"
VALUES = VIEWS / "lna_core.values.csv"
SHEET = VIEWS / datasheet.SHEET
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")


def table_rows(text, heading):
    """The rows of the first table under a heading, as {first cell: {column: cell}}."""
    section = text.split(f"\n## {heading}\n", 1)[1].split("\n## ", 1)[0]
    lines = [line for line in section.splitlines() if line.startswith("|")]
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            break
        rows[cells[0]] = dict(zip(header, cells))
    return rows


# A RUN FOLDER
# Built from the committed views, with a noise sweep and two-tone points made up around the values.

def write_run(root, values_text=None, verdict="PASS"):
    folder = root / "build/signoff/lna"
    spec = folder / "spec"
    spec.mkdir(parents=True)
    values_text = VALUES.read_text() if values_text is None else values_text
    (spec / "values.csv").write_text(values_text)
    values, _ = handover.read_values(VALUES)
    for corner in CORNERS:
        _, frequency, s = handover.read_touchstone(VIEWS / f"lna_core_{corner}.s2p")
        rows = [" ".join(handover.SWEEP_COLUMNS)]
        for hertz, matrix in zip(frequency, s):
            numbers = [matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1]]
            parts = [hertz] + [part for value in numbers for part in (value.real, value.imag)]
            rows.append(" ".join(repr(float(part)) for part in parts))
        (spec / f"sp/{corner}").mkdir(parents=True)
        (spec / f"sp/{corner}/sp_sweep.txt").write_text("\n".join(rows) + "\n")
        nf = values["nf"][corner]
        (spec / f"noise/{corner}").mkdir(parents=True)
        (spec / f"noise/{corner}/nf_sweep.txt").write_text(
            f"frequency nf_sweep_db\n5.3e9 {nf + 0.1!r}\n5.4e9 {nf!r}\n5.5e9 {nf + 0.2!r}\n")
    iip3 = values["iip3"]["tt"]
    low, gain = -35.0, 17.0
    im3_lower = low + gain - 2 * (iip3 - low)
    printed = dict(iip3_dbm=iip3, level_low_dbm=low, output_low_dbm=low + gain, im3_lower_low_dbm=im3_lower,
                   im3_upper_low_dbm=im3_lower - 1, level_high_dbm=low + 5, output_high_dbm=low + gain + 5,
                   im3_lower_high_dbm=im3_lower + 15, im3_upper_high_dbm=im3_lower + 14)
    (spec / "ip3/tt").mkdir(parents=True)
    (spec / "ip3/tt/post.log").write_text("".join(f"{name} = {value!r}\n" for name, value in printed.items()))
    (folder / "report.json").write_text(json.dumps(dict(version="test", verdict=verdict, inputs={})))
    git = ["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@invalid"]
    subprocess.run([*git, "init", "-q"], check=True)
    subprocess.run([*git, "commit", "-q", "--allow-empty", "-m", "run"], check=True)
    return folder


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = tmp_path_factory.mktemp("project")
    folder = write_run(root)
    views = root / "views"
    return views, datasheet.write(folder, views)


def test_sheet_figures_equal_the_values(written):
    views, _ = written
    values, _ = handover.read_values(views / datasheet.VALUES)
    rows = table_rows((views / datasheet.SHEET).read_text(), "Performance")
    assert rows["s21"]["tt"] == f"{values['s21']['tt']:.2f}"
    assert rows["iip3"]["ff_cold"] == f"{values['iip3']['ff_cold']:.2f}"
    assert rows["idd"]["ff_hot"] == f"{values['idd']['ff_hot']:.2f}"


def test_every_file_is_written(written):
    views, paths = written
    names = {path.relative_to(views).as_posix() for path in paths}
    assert {"lna_core.values.csv", "lna_core.va", datasheet.SHEET, "lna_core_tt.s2p", "lna_core_ff_hot.s2p",
            "datasheet/s21.png", "datasheet/s11.png", "datasheet/s22.png", "datasheet/nf.png",
            "datasheet/power.png"} <= names
    for path in paths:
        assert path.stat().st_size > 0
    assert (views / "datasheet/s21.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sheet_names_the_run(written):
    views, _ = written
    text = (views / datasheet.SHEET).read_text()
    assert "'signoff run signoff/lna.toml' (signoff test, SIGNOFF PASS) on commit " in text
    assert "from 'signoff run signoff/lna.toml' (signoff test" in (views / "lna_core_tt.s2p").read_text()


def test_missing_values_file_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / "spec/values.csv").unlink()
    assert datasheet.main([str(folder), "--views", str(tmp_path / "views")]) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "views" / datasheet.SHEET).exists()


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("s21,tt,", "s21,tt,x", 1), "unparsed value"),
    (lambda text: text.split("\n", 1)[1], "first line"),
    (lambda text: text.replace("\nnf,ss_hot,", "\nnf,sshot,", 1), "no nf at ss_hot"),
])
def test_garbled_values_file_fails(tmp_path, capsys, edit, message):
    folder = write_run(tmp_path, values_text=edit(VALUES.read_text()))
    assert datasheet.main([str(folder), "--views", str(tmp_path / "views")]) == 1
    assert message in capsys.readouterr().err


def test_failed_run_is_refused(tmp_path):
    folder = write_run(tmp_path, verdict="FAIL")
    with pytest.raises(handover.HandoverError, match="not PASS"):
        datasheet.write(folder, tmp_path / "views")


def test_changed_input_is_refused(tmp_path):
    folder = write_run(tmp_path)
    (tmp_path / "bench.sp").write_text("one\n")
    report = json.loads((folder / "report.json").read_text())
    report["inputs"] = {"bench.sp": "0" * 64}
    (folder / "report.json").write_text(json.dumps(report))
    with pytest.raises(handover.HandoverError, match="bench.sp has changed"):
        datasheet.write(folder, tmp_path / "views")


def test_noise_sweep_off_the_values_is_refused(tmp_path):
    folder = write_run(tmp_path)
    path = folder / "spec/noise/ss_hot/nf_sweep.txt"
    path.write_text(path.read_text().replace("\n5.4e9 ", "\n5.4e9 1", 1))
    with pytest.raises(datasheet.DatasheetError, match="nf at ss_hot"):
        datasheet.write(folder, tmp_path / "views")


# THE COMMITTED SHEET

def test_committed_sheet_equals_its_values():
    values, _ = handover.read_values(VALUES)
    _, rows = datasheet.specification()
    table = table_rows(SHEET.read_text(), "Performance")
    for row in rows:
        if row.get("samples") or row.get("stretch"):
            continue
        shown = table[row["name"]]
        for corner in CORNERS:
            assert shown[corner] == datasheet.number(row, values[row["name"]][corner]), (row["name"], corner)
        where, _, least = datasheet.worst(row, values[row["name"]])
        assert (shown["Worst"], shown["Margin"]) == (where, datasheet.number(row, least))


def test_committed_sheet_area_equals_the_lef():
    width, height = datasheet._lef_size()
    assert re.search(rf"The cell is {width:.2f} um by {height:.2f} um, {width * height:.0f} um2", SHEET.read_text())


# WORST CORNER AND MARGIN

LOWER = dict(name="gain", min=16.0, unit="dB")
UPPER = dict(name="noise", max=3.0, unit="dB")


@pytest.mark.parametrize("found, where", [
    ({"tt": 17.0, "ss_hot": 16.5}, "ss_hot"),
    ({"tt": 16.5, "ss_hot": 17.0}, "tt"),
])
def test_worst_of_a_lower_limit(found, where):
    assert datasheet.worst(LOWER, found) == (where, 16.5, pytest.approx(0.5))


@pytest.mark.parametrize("found, where", [
    ({"tt": 2.0, "ss_hot": 2.5}, "ss_hot"),
    ({"tt": 2.5, "ss_hot": 2.0}, "tt"),
])
def test_worst_of_an_upper_limit(found, where):
    assert datasheet.worst(UPPER, found) == (where, 2.5, pytest.approx(0.5))


@pytest.mark.parametrize("row, value, inside", [
    (LOWER, 16.01, True), (LOWER, 15.99, False), (UPPER, 2.99, True), (UPPER, 3.01, False),
])
def test_margin_sign_at_the_limit(row, value, inside):
    assert (datasheet.margin(row, value) >= 0) == inside
    assert abs(datasheet.margin(row, value)) == pytest.approx(0.01)


def test_missed_row_is_refused():
    corners = [dict(name=name) for name in CORNERS]
    values = {"gain": {"tt": 17.0, "ss_hot": 15.99, "ff_cold": 17.0, "ff_hot": 17.0}}
    with pytest.raises(datasheet.DatasheetError, match="gain misses its limit at ss_hot"):
        datasheet.corner_table([dict(LOWER, about="gain")], values, corners, stretch=False)


def test_power_points_against_a_hand_calculation():
    # at -35 dBm in, 17 dB gain and IM3 at -60 dBm: IIP3 = -35 + (-18 + 60) / 2 = -14 dBm
    points = {"low": dict(level=-35.0, output=-18.0, im3_lower=-60.0, im3_upper=-62.0)}
    assert datasheet.power_points(-14.0, points) == ("lower", pytest.approx(-14.0))
    points = {"low": dict(level=-35.0, output=-18.0, im3_lower=-62.0, im3_upper=-60.0)}
    assert datasheet.power_points(-14.0, points) == ("upper", pytest.approx(-14.0))
    with pytest.raises(datasheet.DatasheetError, match="two-tone points"):
        datasheet.power_points(-13.0, points)


# EXTRACTION NAMED ON THE SHEET

@pytest.mark.parametrize("cell, words", [
    ('name = "lna_core"\nparasitics = "rc"', "with wire resistance"),
    ('name = "lna_core"\nparasitics = "c"', "with capacitance only"),
])
def test_extraction_named(tmp_path, cell, words):
    (tmp_path / "lna.toml").write_text(f"[[cell]]\n{cell}\n")
    assert datasheet.extraction(tmp_path / "lna.toml") == words


@pytest.mark.parametrize("cell", ['name = "lna_core"', 'name = "other"\nparasitics = "rc"',
                                  'name = "lna_core"\nparasitics = "rlc"'])
def test_extraction_not_named_fails(tmp_path, cell):
    (tmp_path / "lna.toml").write_text(f"[[cell]]\n{cell}\n")
    with pytest.raises(datasheet.DatasheetError, match="parasitics"):
        datasheet.extraction(tmp_path / "lna.toml")


# PENDING ROWS AND OPEN RUNS

PENDING = """# open items
mixer:spec:iip3*     no two-tone bench
lna_sky130:*         another kit
sizer:trends         a listed miss
"""


def test_pending_rows_match_their_configuration(tmp_path):
    (tmp_path / "pending").write_text(PENDING)
    rows = [dict(name=name) for name in ("iip3", "iip3_stretch", "conv_gain")]
    assert datasheet.pending_rows(tmp_path / "pending", "mixer", rows) == {
        "iip3": "no two-tone bench", "iip3_stretch": "no two-tone bench"}
    assert datasheet.pending_rows(tmp_path / "pending", "lna", rows) == {}


def test_pending_row_without_a_reason_fails(tmp_path):
    (tmp_path / "pending").write_text(PENDING + "mixer:spec:nf_dsb*\n")
    with pytest.raises(datasheet.DatasheetError, match="pending:5: a pending row without its reason"):
        datasheet.pending_rows(tmp_path / "pending", "mixer", [dict(name="nf_dsb")])


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="cannot read"):
        datasheet.pending_rows(tmp_path / "pending", "mixer", [])


def test_lna_row_is_never_not_measured():
    corners = [dict(name=name) for name in CORNERS]
    with pytest.raises(handover.HandoverError, match="no gain at tt"):
        datasheet.corner_table([dict(LOWER, about="gain")], {}, corners, stretch=False, pending={})


@pytest.mark.parametrize("report, message", [
    (dict(not_run=["spec"], checks={}), "did not run spec"),
    (dict(not_run=[], checks={}), "lists no checks"),
    (dict(not_run=[], checks={"lvs": dict(items=[dict(name="lna_core", status="fail")])}),
     "lvs:lna_core is fail without a pending row"),
])
def test_open_run_is_refused_unless_pending(tmp_path, report, message):
    folder = write_run(tmp_path)
    (folder / "report.json").write_text(json.dumps(dict(report, version="test", verdict="OPEN", inputs={})))
    with pytest.raises(handover.HandoverError, match=message):
        datasheet.write(folder, tmp_path / "views")


def test_run_copied_out_of_its_tree_is_named_from_the_tree(tmp_path):
    folder = write_run(tmp_path / "project")
    copy = tmp_path / "copy/lna"
    copy.parent.mkdir()
    folder.rename(copy)
    name = handover.run_name(copy, tree=tmp_path / "project")
    assert name.startswith("'signoff run signoff/lna.toml' (signoff test, SIGNOFF PASS) on commit ")


def test_unknown_run_name_fails(tmp_path, capsys):
    (tmp_path / "trswitch").mkdir()
    assert datasheet.main([str(tmp_path / "trswitch"), "--views", str(tmp_path / "views")]) == 1
    assert "no datasheet is written from a run named 'trswitch'" in capsys.readouterr().err
