import subprocess
import sys
from pathlib import Path

import pytest

from dhatura_sizer import record

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "design/lna_core.sizing.toml"


def edited(tmp_path, old, new):
    text = RECORD.read_text()
    assert old in text
    path = tmp_path / "record.toml"
    path.write_text(text.replace(old, new, 1))
    return path


def test_committed_record_loads():
    sizes = record.load(RECORD)
    assert sizes["block"]["kit"] == "ihp-sg13g2"
    assert sizes["mos"]["M1"]["fingers"] >= 1


# BROKEN RECORDS

def test_missing_record_fails(tmp_path):
    with pytest.raises(record.RecordError, match="cannot read"):
        record.load(tmp_path / "none.toml")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text(RECORD.read_text().replace("[mos.M1]", "[mos.M1", 1))
    with pytest.raises(record.RecordError):
        record.load(path)


def test_unknown_kit_fails(tmp_path):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    with pytest.raises(record.RecordError, match="nokit"):
        record.load(path)


def test_finger_width_off_grid_fails(tmp_path):
    path = edited(tmp_path, "[mos.M1]\nmodel = \"sg13_lv_nmos\"\nfinger_width_um = 2.0",
                  "[mos.M1]\nmodel = \"sg13_lv_nmos\"\nfinger_width_um = 2.005")
    with pytest.raises(record.RecordError, match="grid"):
        record.load(path)


def test_capacitor_side_past_limit_fails(tmp_path):
    path = edited(tmp_path, "[cap.Cdec]\nmodel = \"cap_cmim\"\nwidth_um = 30.0",
                  "[cap.Cdec]\nmodel = \"cap_cmim\"\nwidth_um = 30.01")
    with pytest.raises(record.RecordError, match="30"):
        record.load(path)


def test_capacitor_side_at_limit_loads(tmp_path):
    path = edited(tmp_path, "[cap.C1]\nmodel = \"cap_cmim\"\nwidth_um", "[cap.C1]\nmodel = \"cap_cmim\"\nwidth_um = 30.0\nold_width_um")
    assert record.load(path)["cap"]["C1"]["width_um"] == 30.0


def test_zero_fingers_fail(tmp_path):
    path = edited(tmp_path, "fingers = ", "fingers = 0\nold_fingers = ")
    with pytest.raises(record.RecordError, match="fingers"):
        record.load(path)


def test_missing_device_fails(tmp_path):
    path = edited(tmp_path, "[mos.M2]", "[mos.M9]")
    with pytest.raises(record.RecordError, match="M2"):
        record.load(path)


def test_text_in_place_of_number_fails(tmp_path):
    path = edited(tmp_path, "capacitance_ff = ", 'capacitance_ff = "50"\nold = ')
    with pytest.raises(record.RecordError, match="capacitance_ff"):
        record.load(path)


# GENERATED FILES

def test_generated_files_follow_record(tmp_path):
    sizes = record.load(RECORD)
    tcl = record.tcl_sizes(sizes, "design/lna_core.sizing.toml")
    mos = sizes["mos"]["M1"]
    width = round(mos["finger_width_um"] * mos["fingers"], 6)
    assert f"set sizes(M1,w) {width:g}u" in tcl
    assert f"set sizes(M1,ng) {mos['fingers']}" in tcl
    spice = record.spice_params(sizes, "design/lna_core.sizing.toml")
    assert f"lg={sizes['spiral']['lg_nh']:g}n" in spice
    assert f"rref1_l={sizes['res']['Rref1']['length_um']:g}u" in spice


def test_cli_fails_on_broken_record(tmp_path):
    path = edited(tmp_path, 'kit = "ihp-sg13g2"', 'kit = "nokit"')
    result = subprocess.run(
        [sys.executable, "-m", "dhatura_sizer.record", str(path), "--tcl", str(tmp_path / "s.tcl")],
        capture_output=True, text=True, cwd=ROOT,
    )
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "s.tcl").exists()


def test_committed_generated_files_are_current():
    sizes = record.load(RECORD)
    source = "design/lna_core.sizing.toml"
    assert (ROOT / "design/lna_core.sizes.tcl").read_text() == record.tcl_sizes(sizes, source), "run 'make sizes'"
    assert (ROOT / "models/lna_core.params.lib").read_text() == record.spice_params(sizes, source), "run 'make sizes'"
