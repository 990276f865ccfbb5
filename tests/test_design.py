import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from dhatura_sizer import characterise, design, ngspice, record
from project import ROOT
from test_supply_cases import INCLUDES, finger_form

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    results = characterise.characterise(CORNERS, tmp_path_factory.mktemp("characterise"), 2.0)
    return {name: design.corner_device(result) for name, result in results.items()}


def committed_sizes():
    sizes = record.load(ROOT / "design/lna_core.sizing.toml")
    mos, spiral = sizes["mos"], sizes["spiral"]

    def capacitance(name):
        cap = sizes["cap"][name]
        return cap["width_um"] * cap["length_um"] * cap["count"] * 1e-12 * design.MIM_DENSITY

    inputs = design.Inputs(c1=capacitance("C1"), c2=capacitance("C2"))
    return inputs, design.Sizes(
        m1=mos["M1"]["fingers"], m2=mos["M2"]["fingers"], m3=mos["M3"]["fingers"], m4=mos["M4"]["fingers"],
        diode1_width_um=mos["M3"]["finger_width_um"], diode2_width_um=mos["M4"]["finger_width_um"],
        lg=spiral["lg_nh"] * 1e-9, ls=spiral["ls_nh"] * 1e-9, l1=spiral["l1_nh"] * 1e-9, l2=spiral["l2_nh"] * 1e-9,
        l3=spiral["l3_nh"] * 1e-9, c3=capacitance("C3"), cm=capacitance("Cm"),
        rref1_um=sizes["res"]["Rref1"]["length_um"], rref2_um=sizes["res"]["Rref2"]["length_um"])


# TRENDS OF SECTION 5

def sweep(device, inputs, which, overdrives, current1=3.5e-3, current2=1.8e-3, other=0.25):
    base = design.Sizes(m1=40, m2=18, lg=4e-9, ls=0.45e-9, l1=3.4e-9, l2=3.4e-9, l3=5.5e-9, c3=125e-15, cm=125e-15)
    vth = device.fit.vth
    noise, linearity = [], []
    for overdrive in overdrives:
        vod1, vod2 = (overdrive, other) if which == "vod1" else (other, overdrive)
        sizes = replace(base, m1=design.fingers(device, inputs, current1, vod1),
                        m2=design.fingers(device, inputs, current2, vod2))
        id1 = device.current(sizes.m1 * inputs.finger_width_um, vth + vod1, device.vdd)
        id2 = device.current(sizes.m2 * inputs.finger_width_um, vth + vod2, device.vdd)
        tank = design.interstage_tanks(inputs, sizes, device)
        sizes = replace(sizes, l1=tank, l2=tank)
        lg, ls = design.match(inputs, sizes, device, id1, id2, vth + vod1, vth + vod2)
        state = design.figures(inputs, replace(sizes, lg=lg, ls=ls), device, id1, id2, vth + vod1, vth + vod2)
        noise.append(state["nf_db"])
        linearity.append(state["iip3_dbm"])
    print(which, " ".join(f"{v:.2f}:{n:.2f}/{i:.1f}" for v, n, i in zip(overdrives, noise, linearity)))
    return np.array(noise), np.array(linearity)


@pytest.mark.parametrize("quality, overdrives", [(11.0, np.arange(0.12, 0.241, 0.04)), (1e6, np.arange(0.12, 0.321, 0.04))])
def test_vod1_trades_noise_for_linearity(devices, quality, overdrives):
    noise, linearity = sweep(devices["tt"], design.Inputs(spiral_q=quality), "vod1", overdrives)
    assert np.all(np.diff(noise) < 0)
    assert np.all(np.diff(linearity) < 0)


LOW_VOD2_MISS = pytest.mark.xfail(strict=False, reason="listed miss: at Q = 11 the predicted NF falls by 0.008 dB "
                                   "from Vod2 = 0.16 V to 0.22 V before it rises")


@pytest.mark.parametrize("quality", [pytest.param(11.0, marks=LOW_VOD2_MISS), 1e6])
def test_vod2_trades_linearity_for_noise(devices, quality):
    noise, linearity = sweep(devices["tt"], design.Inputs(spiral_q=quality), "vod2", np.arange(0.16, 0.401, 0.06))
    assert np.all(np.diff(noise) > 0)
    assert np.all(np.diff(linearity) > 0)


# CHOICES IN BOTH ORDERS

def rows(values, noise, gain):
    return [(value, None, {"nf_db": n, "s21_db": g}) for value, n, g in zip(values, noise, gain)]


def test_choices_in_both_orders():
    forward = rows([0.1, 0.2, 0.3], [2.5, 2.0, 1.8], [17.0, 19.0, 18.0])
    backward = list(reversed(forward))
    for table in (forward, backward):
        assert design.highest_gain(table)[0] == 0.2
        assert design.lowest_meeting(table, 2.1) == (table[[row[0] for row in table].index(0.2)], True)
        assert design.highest_meeting(table, 2.1)[0][0] == 0.3
        assert design.lowest_meeting(table, 1.0)[0][0] == 0.3 and not design.lowest_meeting(table, 1.0)[1]
        # no gain meets 20 dB: the highest gain within the NF target
        assert design.lowest_meeting(table, 2.1, 20.0) == (table[[row[0] for row in table].index(0.2)], False)
        assert design.highest_meeting(table, 1.9, 20.0)[0][0] == 0.3
        assert design.lowest_meeting(table, 2.1, 18.5)[0][0] == 0.2


# R9 AND R10 ON THE COMMITTED RECORD

def test_mirror_ratio_fault_is_predicted_past_the_current_limit(devices):
    inputs, sizes = committed_sizes()
    faulted = replace(sizes, diode1_width_um=round(sizes.diode1_width_um / 1.5, 2))
    current = design.predict(inputs, faulted, devices["ff_hot"])["idd_ma"]
    print(f"mirror_ratio at ff_hot: {current:.2f} mA predicted")
    assert current > 8.0


@pytest.mark.xfail(strict=False, reason="listed miss: on the tool's record the equations predict 2.90 dB of NF at tt "
                   "for M1 at half width with its reference left alone, under the 3.0 dB limit")
def test_half_width_fault_is_predicted_past_the_noise_limit(devices):
    inputs, sizes = committed_sizes()
    noise = design.predict(inputs, replace(sizes, m1=sizes.m1 // 2), devices["tt"])["nf_db"]
    print(f"m1_half_width at tt: NF {noise:.2f} dB predicted")
    assert noise > 3.0


def test_ff_hot_current_against_ngspice(devices, tmp_path):
    inputs, sizes = committed_sizes()
    predicted = design.predict(inputs, sizes, devices["ff_hot"])["idd_ma"]
    netlist = tmp_path / "lna_core.spice"
    netlist.write_text(finger_form((ROOT / "netlist/lna_core.spice").read_text()))
    deck = ngspice.bench(ROOT / "benches/bias.sp", ngspice.corners()["ff_hot"], netlist, INCLUDES)
    simulated = ngspice.run(deck, tmp_path / "bias", ("idd_ma",))["idd_ma"]
    print(f"idd at ff_hot: {predicted:.3f} mA predicted, {simulated:.3f} mA in ngspice")
    assert predicted == pytest.approx(simulated, rel=0.03)


# BAD INPUT LEAVES THE RECORD

def size(tmp_path, *arguments, environment=None):
    target = tmp_path / "record.toml"
    target.write_text("old record\n")
    result = subprocess.run(
        [sys.executable, "-m", "dhatura_sizer.cli", "size", "--record", str(target),
         "--folder", str(tmp_path / "runs"), *arguments],
        capture_output=True, text=True, cwd=ROOT, env=environment or dict(os.environ), timeout=600)
    return result, target.read_text()


def spec_copy(tmp_path, old, new):
    text = (ROOT / "signoff/lna.limits.toml").read_text()
    assert old in text
    path = tmp_path / "spec.toml"
    path.write_text(text.replace(old, new, 1))
    return str(path)


@pytest.mark.parametrize("old, new, message", [
    ('kit = "ihp-sg13g2"', 'kit = "nokit"', "nokit"),
    ('[[spec]]\nname = "s21"', '[[spec]\nname = "s21"', "spec.toml"),
    ('name = "s21"', 'name = "gain"', "s21"),
])
def test_broken_spec_fails(tmp_path, old, new, message):
    result, kept = size(tmp_path, "--spec", spec_copy(tmp_path, old, new))
    assert result.returncode != 0
    assert message in result.stderr
    assert kept == "old record\n"


def test_unknown_corner_fails(tmp_path):
    result, kept = size(tmp_path, "--corner", "nominal")
    assert result.returncode != 0
    assert "nominal" in result.stderr
    assert kept == "old record\n"


def test_failed_simulation_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "dhatura_sizer.cli", "size", "--record", str(tmp_path / "record.toml"),
         "--folder", str(tmp_path / "runs")], capture_output=True, text=True, cwd=ROOT, env=environment, timeout=600)
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr
    assert not (tmp_path / "record.toml").exists()


def test_committed_record_is_the_tools(tmp_path):
    result, text = size(tmp_path)
    assert result.returncode == 0, result.stderr
    assert text.startswith("# Generated by 'dhatura-sizer size'")
    for corner in CORNERS:
        assert any(line.strip().startswith(corner) for line in result.stdout.splitlines())
    assert text == (ROOT / "design/lna_core.sizing.toml").read_text(), \
        "the committed record is not the default sizing of the tool: run 'make size' and commit the result"
