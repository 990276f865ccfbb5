import json
import math
import re
import shutil
import subprocess
import sys

import numpy as np
import pytest

from dhatura_sizer import datasheet, handover
from dhatura_sizer.mixer import datasheet as mixer_sheet
from dhatura_sizer.mixer import spectrum
from dhatura_sizer.record import load as load_record
from project import ROOT
from test_datasheet import table_rows

SHEET = ROOT / "views" / mixer_sheet.SHEET
POWER_CASE = ROOT / "tests/cases/mixer_datasheet_ip3.txt"
CORNERS = ("tt", "ss_hot", "ff_cold", "ff_hot")
EMF_V = 0.01
STEPS = 2000  # one 10 ns period at 5 ps, 37 points per RF cycle

PENDING = """# pending rows of the test project
mixer:spec:iip3*     the two-tone bench is not run in this test
mixer:spec:nf_dsb*   the noise bench is not run in this test
trswitch:*           another block
"""
CONFIG = """include = "signoff/mixer.limits.toml"

[[cell]]
name = "mixer_core"
parasitics = "rc"
"""


# A RUN FOLDER
# A project of its own with the mixer's limits, record and LEF, made-up figures in the range of the
# block's, and a conversion window of pure tones that gives the tt figures.

def corner_values():
    values = {
        "conv_gain": dict(zip(CORNERS, (4.5, 5.0, 3.8, 2.6))),
        "lo_leak": dict(zip(CORNERS, (-112.0, -118.0, -108.7, -108.5))),
        "idd": dict(zip(CORNERS, (0.0841, 0.0721, 0.0986, 0.0969))),
    }
    values["lo_leak_mc"] = {f"tt sample {index}": -80.0 - index for index in range(1, 21)}
    values["conv_gain_mc"] = {f"tt sample {index}": 4.5 + 0.01 * index for index in range(1, 21)}
    return values


def measured_values():
    """Every row measured, with the IIP3 at tt that the made-up two-tone log gives."""
    values = corner_values()
    values["iip3"] = dict(zip(CORNERS, (8.0, 8.4, 7.2, 9.1)))
    values["iip3_stretch"] = dict(values["iip3"])
    values["nf_dsb"] = dict(zip(CORNERS, (4.1, 4.6, 3.9, 4.4)))
    values["nf_dsb_stretch"] = dict(values["nf_dsb"])
    return values


def values_text(values, units=None):
    units = units or {}
    lines = [",".join(handover.VALUES_HEADER)]
    for row, found in values.items():
        unit = units.get(row, "mA" if row == "idd" else "dB" if "gain" in row or "nf" in row else "dBm")
        lines += [f"{row},{where},{value!r},{unit},layout" for where, value in found.items()]
    return "\n".join(lines) + "\n"


def write_window(folder, gain_db, leak_dbm):
    folder.mkdir(parents=True, exist_ok=True)
    phase = 2 * np.pi * np.arange(STEPS + 1) / STEPS
    output = EMF_V / 2 * 10 ** (gain_db / 20)
    leak = math.sqrt(10 ** (leak_dbm / 10) * 1e-3 * 2 * 50)
    table = np.column_stack([
        4e-8 + np.arange(STEPS + 1) * spectrum.PERIOD_S / STEPS,
        EMF_V * np.cos(spectrum.RF_BIN * phase),
        0.6 * EMF_V * np.cos(spectrum.RF_BIN * phase) + leak * np.cos(spectrum.LO_BIN * phase),
        output / 2 * np.cos(phase + 0.3) + 0.02 * np.cos(spectrum.LO_BIN * phase),
        -output / 2 * np.cos(phase + 0.3) - 0.02 * np.cos(spectrum.LO_BIN * phase),
    ])
    np.savetxt(folder / spectrum.SAMPLES, table, fmt="%.15e", header="time rf_emf rf_vr if_p if_n", comments="")


def write_run(root, values=None, verdict="OPEN", pending=PENDING, text=None, power=False, items=None):
    values = corner_values() if values is None else values
    for name in ("signoff/mixer.limits.toml", "design/mixer_core.sizing.toml", "views/mixer_core.lef"):
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, root / name)
    (root / "signoff/mixer.toml").write_text(CONFIG)
    (root / "signoff/pending").write_text(pending)

    folder = root / "build/signoff/mixer"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec/values.csv").write_text(values_text(values) if text is None else text)
    write_window(folder / "spec/conversion/tt", corner_values()["conv_gain"]["tt"], corner_values()["lo_leak"]["tt"])
    if power:
        (folder / "spec/ip3/tt").mkdir(parents=True)
        shutil.copy(POWER_CASE, folder / "spec/ip3/tt/post.log")
    if items is None:
        items = [dict(name="conv_gain", status="pass")]
        if verdict == "OPEN":
            items += [dict(name="iip3", status="fail", pending="not built"),
                      dict(name="nf_dsb", status="fail", pending="not built")]
    report = dict(version="test", verdict=verdict, inputs={}, not_run=[],
                  checks={"drc": dict(status="pass", items=[dict(name="mixer_core", status="pass")]),
                          "spec": dict(status="open", items=items)})
    (folder / "report.json").write_text(json.dumps(report))
    git = ["git", "-C", str(root), "-c", "user.name=test", "-c", "user.email=test@invalid"]
    subprocess.run([*git, "init", "-q"], check=True)
    subprocess.run([*git, "commit", "-q", "--allow-empty", "-m", "run"], check=True)
    return folder


def written_sheet(root, **options):
    folder = write_run(root, **options)
    views = root / "views_out"
    paths = mixer_sheet.write(folder, views)
    return views, paths


@pytest.fixture(scope="module")
def open_run(tmp_path_factory):
    return written_sheet(tmp_path_factory.mktemp("open"))


@pytest.fixture(scope="module")
def measured_run(tmp_path_factory):
    return written_sheet(tmp_path_factory.mktemp("measured"), values=measured_values(), verdict="PASS", power=True)


# THE SHEET OF AN OPEN RUN

def test_sheet_figures_equal_the_values(open_run):
    views, _ = open_run
    values = corner_values()
    rows = table_rows((views / mixer_sheet.SHEET).read_text(), "Performance")
    for corner in CORNERS:
        assert rows["conv_gain"][corner] == f"{values['conv_gain'][corner]:.2f}"
        assert rows["lo_leak"][corner] == f"{values['lo_leak'][corner]:.2f}"
        assert rows["idd"][corner] == f"{values['idd'][corner]:.4f}"
    assert (rows["conv_gain"]["Worst"], rows["conv_gain"]["Margin"]) == ("ff_hot", "0.60")
    assert (rows["idd"]["Worst"], rows["idd"]["Margin"]) == ("ff_cold", "0.1014")


def test_pending_rows_are_not_measured(open_run):
    views, _ = open_run
    text = (views / mixer_sheet.SHEET).read_text()
    rows = table_rows(text, "Performance")
    for name in ("iip3", "nf_dsb"):
        assert rows[name]["Worst"] == "not measured"
        assert {rows[name][corner] for corner in CORNERS} == {"-"}
    assert "- iip3 and iip3_stretch: the two-tone bench is not run in this test." in text
    assert "- nf_dsb and nf_dsb_stretch: the noise bench is not run in this test." in text
    assert "| iip3_stretch | Input IP3, stretch | ≥ 10 dBm | - | - | - | - | not measured | - |" in text
    assert "which this run does not hold" in text


def test_open_run_writes_the_spectrum_alone(open_run):
    views, paths = open_run
    names = {path.relative_to(views).as_posix() for path in paths}
    assert names == {mixer_sheet.SHEET, f"datasheet/{mixer_sheet.SPECTRUM_PLOT}"}
    assert (views / "datasheet" / mixer_sheet.SPECTRUM_PLOT).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_sheet_names_the_run(open_run):
    views, _ = open_run
    text = (views / mixer_sheet.SHEET).read_text()
    assert "'signoff run signoff/mixer.toml' (signoff test, SIGNOFF OPEN) on commit " in text
    assert "the layout with wire resistance" in text


def test_mismatch_names_least_and_greatest_samples(open_run):
    views, _ = open_run
    rows = table_rows((views / mixer_sheet.SHEET).read_text(), "Mismatch")
    assert (rows["lo_leak_mc"]["Least"], rows["lo_leak_mc"]["Greatest"]) == ("-100.00 (sample 20)", "-81.00 (sample 1)")
    assert (rows["lo_leak_mc"]["Worst sample"], rows["lo_leak_mc"]["Margin"]) == ("sample 1", "41.00")
    assert (rows["conv_gain_mc"]["Least"], rows["conv_gain_mc"]["Greatest"]) == ("4.51 (sample 1)", "4.70 (sample 20)")
    assert rows["conv_gain_mc"]["Worst sample"] == "sample 1"


def test_area_and_sizes_come_from_the_lef_and_the_record(open_run):
    views, _ = open_run
    text = (views / mixer_sheet.SHEET).read_text()
    width, height = datasheet._lef_size(ROOT / "views/mixer_core.lef")
    assert f"The cell is {width:.2f} um by {height:.2f} um, {width * height:.0f} um2." in text
    sizes = table_rows(text, "Sizes")
    record = load_record(ROOT / "design/mixer_core.sizing.toml")
    for name in ("M1", "M2"):
        mos = record["mos"][name]
        assert sizes[name]["Size"] == f"{mos['fingers']} fingers of {mos['finger_width_um']:.2f} um by 0.13 um"
    assert set(sizes) == {"M1", "M2", "Crf", "Clo1", "Clo2", "Cbias", "Rtop", "Rbot", "Rg1", "Rg2"}


def test_pins_and_conditions(open_run):
    views, _ = open_run
    text = (views / mixer_sheet.SHEET).read_text()
    pins = table_rows(text, "Pins")
    assert list(pins) == ["RF", "LOP", "LON", "IFP", "IFN", "VDD", "VSS"]
    assert (pins["RF"]["Direction"], pins["IFN"]["Direction"], pins["VSS"]["Use"]) == ("input", "output", "ground")
    assert "two 50 ohm sources in antiphase at LOP and LON, each of 0.6 V open-circuit amplitude" in text
    assert "into 500 ohm with 0.5 pF from each of IFP and IFN to VSS" in text
    assert "noiseless in the noise bench" in text


# THE SHEET OF A RUN WITH EVERY ROW

def test_measured_rows_and_power_plot(measured_run):
    views, paths = measured_run
    text = (views / mixer_sheet.SHEET).read_text()
    rows = table_rows(text, "Performance")
    assert rows["iip3"]["tt"] == "8.00"
    assert (rows["iip3"]["Worst"], rows["iip3"]["Margin"]) == ("ff_cold", "2.20")
    assert (rows["nf_dsb"]["Worst"], rows["nf_dsb"]["Margin"]) == ("ss_hot", "1.40")
    assert "not measured" not in text
    assert "They cross at the IIP3 of the lower IM3 product, 8.00 dBm." in text
    assert "an IIP3 of 8.00 dBm and a double-sideband NF of 4.10 dB" in text
    assert views / "datasheet" / mixer_sheet.POWER_PLOT in paths
    assert (views / "datasheet" / mixer_sheet.POWER_PLOT).stat().st_size > 0


def test_stretch_rows_show_met_or_missed(measured_run):
    views, _ = measured_run
    text = (views / mixer_sheet.SHEET).read_text()
    assert "| iip3_stretch | Input IP3, stretch | ≥ 10 dBm | 8.00 | 8.40 | 7.20 | 9.10 | ff_cold | missed by 2.80 |" in text
    assert "| ff_cold | missed by 0.90 |" not in text
    assert "| nf_dsb_stretch | Double-sideband noise figure, stretch | ≤ 3 dB | 4.10 | 4.60 | 3.90 | 4.40 | ss_hot | " \
           "missed by 1.60 |" in text


def test_power_log_off_the_values_is_refused(tmp_path):
    values = measured_values()
    values["iip3"]["tt"] = 8.5
    folder = write_run(tmp_path, values=values, verdict="PASS", power=True)
    with pytest.raises(datasheet.DatasheetError, match="iip3 at tt is 8.5000 in the values and 8.0000"):
        mixer_sheet.write(folder, tmp_path / "views")


def test_measured_iip3_without_its_log_fails(tmp_path):
    folder = write_run(tmp_path, values=measured_values(), verdict="PASS")
    with pytest.raises(handover.HandoverError, match="cannot read .*ip3/tt/post.log"):
        mixer_sheet.write(folder, tmp_path / "views")


def test_stale_power_plot_is_removed(tmp_path):
    folder = write_run(tmp_path)
    plot = tmp_path / "views/datasheet" / mixer_sheet.POWER_PLOT
    plot.parent.mkdir(parents=True)
    plot.write_bytes(b"old")
    mixer_sheet.write(folder, tmp_path / "views")
    assert not plot.exists()


# FIGURES AGAINST THE RUN

def test_window_off_the_values_is_refused(tmp_path):
    values = corner_values()
    values["conv_gain"]["tt"] += 0.01
    folder = write_run(tmp_path, values=values)
    with pytest.raises(datasheet.DatasheetError, match="conv_gain at tt is 4.5100 in the values and 4.5000"):
        mixer_sheet.write(folder, tmp_path / "views")


def test_spectrum_of_the_window(tmp_path):
    write_window(tmp_path / "spec/conversion/tt", 4.5, -112.0)
    window, figures = mixer_sheet._window(tmp_path)
    assert figures == {"conv_gain_db": pytest.approx(4.5, abs=1e-9), "lo_leak_dbm": pytest.approx(-112.0, abs=1e-9)}
    frequency, amplitudes = window["frequency"], window["amplitudes"]
    assert frequency[1] == pytest.approx(spectrum.GRID_HZ)
    assert amplitudes[1] == pytest.approx(EMF_V / 2 * 10 ** (4.5 / 20))
    assert amplitudes[spectrum.LO_BIN] == pytest.approx(0.04)
    assert window["emf"] == pytest.approx(EMF_V)
    assert (window["if_hz"], window["lo_hz"]) == (pytest.approx(100e6), pytest.approx(5.3e9))


# REFUSED RUNS

@pytest.mark.parametrize("row, corner, value, message", [
    ("conv_gain", "ff_hot", 1.99, "conv_gain misses its limit at ff_hot"),
    ("lo_leak", "ss_hot", -39.99, "lo_leak misses its limit at ss_hot"),
    ("idd", "tt", 0.2001, "idd misses its limit at tt"),
])
def test_just_past_a_limit_is_refused(tmp_path, row, corner, value, message):
    values = corner_values()
    values[row][corner] = value
    folder = write_run(tmp_path, values=values)
    with pytest.raises(datasheet.DatasheetError, match=message):
        mixer_sheet.write(folder, tmp_path / "views")
    assert not (tmp_path / "views" / mixer_sheet.SHEET).exists()


def test_mismatch_sample_past_its_limit_is_refused(tmp_path):
    values = corner_values()
    values["lo_leak_mc"]["tt sample 7"] = -39.9
    folder = write_run(tmp_path, values=values)
    with pytest.raises(datasheet.DatasheetError, match="lo_leak_mc misses its limit at sample 7"):
        mixer_sheet.write(folder, tmp_path / "views")


def test_missing_run_folder_fails(tmp_path, capsys):
    assert datasheet.main([str(tmp_path / "build/signoff/mixer"), "--views", str(tmp_path / "views")]) == 1
    assert "no run folder" in capsys.readouterr().err
    assert not (tmp_path / "views").exists()


def test_missing_window_fails(tmp_path, capsys):
    folder = write_run(tmp_path)
    (folder / "spec/conversion/tt" / spectrum.SAMPLES).unlink()
    assert datasheet.main([str(folder), "--views", str(tmp_path / "views")]) == 1
    assert "conversion_window.txt" in capsys.readouterr().err


@pytest.mark.parametrize("drop, message", [
    (("idd", "ss_hot"), "no idd at ss_hot"),
    (("conv_gain", None), "no conv_gain at tt"),
    (("lo_leak_mc", None), "no samples of lo_leak_mc"),
])
def test_missing_figure_not_pending_fails(tmp_path, drop, message):
    values = corner_values()
    row, where = drop
    if where:
        del values[row][where]
    else:
        del values[row]
    folder = write_run(tmp_path, values=values)
    with pytest.raises(handover.HandoverError, match=message):
        mixer_sheet.write(folder, tmp_path / "views")


def test_unmeasured_row_off_the_pending_list_fails(tmp_path):
    pending = "".join(line + "\n" for line in PENDING.splitlines() if "nf_dsb" not in line)
    folder = write_run(tmp_path, pending=pending)
    with pytest.raises(handover.HandoverError, match="no nf_dsb at tt"):
        mixer_sheet.write(folder, tmp_path / "views")


def test_partly_measured_pending_row_fails(tmp_path):
    values = corner_values()
    values["iip3"] = {"tt": 8.0}
    folder = write_run(tmp_path, values=values, power=True)
    with pytest.raises(handover.HandoverError, match="no iip3 at ss_hot"):
        mixer_sheet.write(folder, tmp_path / "views")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("conv_gain,ff_cold,", "conv_gain,ff_cold,x", 1), "unparsed value"),
    (lambda text: text.replace("idd,tt,0.0841,mA,layout", "idd,tt,0.0841,mA", 1), "4 fields, 5 expected"),
    (lambda text: text.replace("lo_leak,tt,-112.0,dBm,layout", "lo_leak,tt,-112.0,dBm,schematic", 1),
     "not the extracted one"),
    (lambda text: text.replace("lo_leak_mc,tt sample 3,", "lo_leak_mc,tt sample3,", 1), "no samples|not numbered"),
])
def test_garbled_values_line_fails(tmp_path, capsys, edit, message):
    text = values_text(corner_values())
    garbled = edit(text)
    assert garbled != text
    folder = write_run(tmp_path, text=garbled)
    assert datasheet.main([str(folder), "--views", str(tmp_path / "views")]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "views" / mixer_sheet.SHEET).exists()


def test_open_run_failing_off_the_pending_list_is_refused(tmp_path):
    items = [dict(name="conv_gain", status="fail"), dict(name="iip3", status="fail", pending="not built")]
    folder = write_run(tmp_path, items=items)
    with pytest.raises(handover.HandoverError, match="spec:conv_gain is fail without a pending row"):
        mixer_sheet.write(folder, tmp_path / "views")


def test_failed_run_is_refused(tmp_path):
    folder = write_run(tmp_path, verdict="FAIL")
    with pytest.raises(handover.HandoverError, match="verdict is FAIL, not PASS"):
        mixer_sheet.write(folder, tmp_path / "views")


# WORST CORNER AND SAMPLE

GAIN = dict(name="conv_gain", min=2.0, unit="dB")
LEAK = dict(name="lo_leak", max=-40.0, unit="dBm")


@pytest.mark.parametrize("row, found, where, value", [
    (GAIN, {"tt": 4.6, "ff_hot": 2.6}, "ff_hot", 2.6),
    (GAIN, {"tt": 2.6, "ff_hot": 4.6}, "tt", 2.6),
    (LEAK, {"tt": -112.3, "ff_hot": -108.5}, "ff_hot", -108.5),
    (LEAK, {"tt": -108.5, "ff_hot": -112.3}, "tt", -108.5),
])
def test_worst_corner_of_the_mixer_rows(row, found, where, value):
    assert datasheet.worst(row, found)[:2] == (where, value)


@pytest.mark.parametrize("row, value", [(GAIN, 1.99), (LEAK, -39.99)])
def test_just_past_the_limit_is_a_negative_margin(row, value):
    assert datasheet.margin(row, value) == pytest.approx(-0.01)


@pytest.mark.parametrize("taken, least, greatest", [
    ([4.6, 4.5, 4.7], "4.50 (sample 2)", "4.70 (sample 3)"),
    ([4.7, 4.6, 4.5], "4.50 (sample 3)", "4.70 (sample 1)"),
])
def test_least_and_greatest_sample_in_both_orders(taken, least, greatest):
    row = dict(GAIN, name="conv_gain_mc", samples=3, about="gain")
    values = {"conv_gain_mc": {f"tt sample {index}": value for index, value in enumerate(taken, start=1)}}
    line = mixer_sheet.mismatch_table([row], values).splitlines()[2]
    cells = [cell.strip() for cell in line.strip("|").split("|")]
    assert cells[4:6] == [least, greatest]


# MAKE

def test_make_datasheet_without_runs_fails_for_each_block(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    result = subprocess.run(["make", "--no-print-directory", "datasheet", f"PYTHON={sys.executable}"], cwd=tmp_path,
                            env={"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src")},
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    for name in ("lna", "mixer"):
        assert f"no run folder build/signoff/{name}; 'signoff run signoff/{name}.toml' writes it" in result.stderr


# THE COMMITTED SHEET

def test_committed_sheet_area_equals_the_lef():
    width, height = datasheet._lef_size(ROOT / "views/mixer_core.lef")
    assert f"The cell is {width:.2f} um by {height:.2f} um, {width * height:.0f} um2." in SHEET.read_text()


def test_committed_sheet_names_its_run_and_its_plots():
    text = SHEET.read_text()
    assert re.search(r"comes from 'signoff run signoff/mixer\.toml' \(signoff \S+, SIGNOFF (PASS|OPEN)\) on commit "
                     r"[0-9a-f]{12} \(\d{4}-\d\d-\d\d\)", text)
    for name in re.findall(r"\]\(datasheet/([^)]+)\)", text):
        assert (ROOT / "views/datasheet" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
