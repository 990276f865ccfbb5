import os
import subprocess
import sys
from dataclasses import replace

import numpy as np
import pytest

from dhatura_sizer import characterise, cli, ngspice
from dhatura_sizer.lna import design, sizing
from project import ROOT
from test_supply_cases import INCLUDES, finger_form

CORNERS = ["tt", "ss_hot", "ff_cold", "ff_hot"]


@pytest.fixture(scope="module")
def devices(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    results = characterise.characterise(CORNERS, folder, 2.0)
    narrow = characterise.characterise(CORNERS, folder / "narrow", cli.fault_diode_width(committed_sizes()[1]))
    return {name: design.corner_device(result, others=(narrow[name],)) for name, result in results.items()}


def committed_sizes():
    return sizing.read(ROOT / "design/lna_core.sizing.toml")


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
        tank = design.interstage_tanks(inputs, sizes, device, vth + vod1, vth + vod2)
        sizes = replace(sizes, l1=tank, l2=tank)
        lg, ls = design.match(inputs, sizes, device, id1, id2, vth + vod1, vth + vod2)
        state = design.figures(inputs, replace(sizes, lg=lg, ls=ls), device, id1, id2, vth + vod1, vth + vod2)
        noise.append(state["nf_db"])
        linearity.append(state["iip3_dbm"])
    print(which, " ".join(f"{v:.2f}:{n:.2f}/{i:.1f}" for v, n, i in zip(overdrives, noise, linearity)))
    return np.array(noise), np.array(linearity)


def without_feed(inputs):
    """The paper's circuit, whose gate is fed by no resistor: Rb1 made 1 m long."""
    return replace(inputs, fixed_resistors=dict(inputs.fixed_resistors, Rb1=(0.5, 1e6)))


FEED_MISS = ("listed miss: the gate feed Rb1 (2.5 kohm) adds noise that grows as Cgs shrinks, so with it NF "
             "rises with Vod1 (Q = 11: 2.11, 1.90, 2.09, 2.45 dB from 0.12 to 0.24 V; Q = 1e6: 0.91 to 1.67 dB "
             "from 0.12 to 0.32 V)")


@pytest.mark.parametrize("quality, overdrives", [
    pytest.param(11.0, np.arange(0.12, 0.241, 0.04), marks=pytest.mark.xfail(strict=False, reason=FEED_MISS)),
    pytest.param(1e6, np.arange(0.12, 0.321, 0.04), marks=pytest.mark.xfail(strict=False, reason=FEED_MISS)),
])
def test_vod1_trades_noise_for_linearity(devices, quality, overdrives):
    noise, linearity = sweep(devices["tt"], design.Inputs(spiral_q=quality), "vod1", overdrives)
    assert np.all(np.diff(noise) < 0)
    assert np.all(np.diff(linearity) < 0)


def test_vod1_trades_noise_for_linearity_without_the_feed(devices):
    noise, linearity = sweep(devices["tt"], without_feed(design.Inputs(spiral_q=1e6)), "vod1",
                             np.arange(0.12, 0.321, 0.04))
    assert np.all(np.diff(noise) < 0)
    assert np.all(np.diff(linearity) < 0)


VOD2_MISS = ("listed miss: M2 sets the IIP3 through its drain swing, which the first-guess load of the sweep "
             "leaves high, so IIP3 does not rise with Vod2 everywhere (Q = 1e6: -4.8, -10.4, -11.6, -11.1, "
             "-10.4 dBm from 0.16 to 0.40 V), and NF falls from 1.32 to 1.22 dB with Rb1's noise")


@pytest.mark.parametrize("quality", [pytest.param(11.0, marks=pytest.mark.xfail(strict=False, reason=VOD2_MISS)),
                                     pytest.param(1e6, marks=pytest.mark.xfail(strict=False, reason=VOD2_MISS))])
def test_vod2_trades_linearity_for_noise(devices, quality):
    noise, linearity = sweep(devices["tt"], design.Inputs(spiral_q=quality), "vod2", np.arange(0.16, 0.401, 0.06))
    assert np.all(np.diff(noise) > 0)
    assert np.all(np.diff(linearity) > 0)


# CHOICES WITH MARGINS

LIMITS = dict(s21=16.0, s11=-10.0, nf=3.0, iip3=-12.0, idd=8.0)


def states(s21=18.0, s11=-15.0, nf=2.0, iip3=-9.0, idd=6.0, corner="tt"):
    return {corner: dict(s21_db=s21, s11_db=s11, nf_db=nf, iip3_dbm=iip3, idd_ma=idd)}


def candidate(value, **figures):
    return design.Candidate(value, None, states(**figures), design.judge(states(**figures), LIMITS, design.Margins()))


@pytest.mark.parametrize("name, meeting, missing", [
    ("s21", dict(s21=17.51), dict(s21=17.49)),
    ("s11", dict(s11=-13.01), dict(s11=-12.99)),
    ("nf", dict(nf=2.49), dict(nf=2.51)),
    ("iip3", dict(iip3=-9.99), dict(iip3=-10.01)),
    ("idd", dict(idd=7.49), dict(idd=7.51)),
])
def test_candidate_just_past_each_margin(name, meeting, missing):
    assert candidate(1, **meeting).meets
    missed = candidate(2, **missing)
    assert not missed.meets and missed.rows[name].slack < 0
    assert design.misses(missed.rows, LIMITS)[0].startswith(f"{name}:")


def test_worst_corner_is_picked_in_both_orders():
    for first, second in (("tt", "ss_hot"), ("ss_hot", "tt")):
        both = {**states(s21=18.0, nf=2.6, corner=first), **states(s21=17.0, nf=2.1, corner=second)}
        rows = design.judge(both, LIMITS, design.Margins())
        assert (rows["s21"].corner, rows["s21"].value) == (second, 17.0)
        assert (rows["nf"].corner, rows["nf"].value) == (first, 2.6)


def test_choices_in_both_orders():
    low_gain = candidate(1, s21=17.6)
    high_gain = candidate(2, s21=19.0)
    noisy = candidate(3, s21=20.0, nf=2.6)
    noisier = candidate(4, s21=21.0, nf=2.9)
    for order in ([low_gain, high_gain, noisy, noisier], [noisier, noisy, high_gain, low_gain]):
        # among those that meet every row, gain decides
        assert design.choose(order).value == 2
        # where none meets, the least shortfall
        assert design.choose([item for item in order if item.value in (3, 4)]).value == 3


# FAULTS AND CURRENT ON THE COMMITTED RECORD

def test_mirror_ratio_fault_is_predicted_past_the_current_limit(devices):
    inputs, sizes = committed_sizes()
    faulted = replace(sizes, diode1_width_um=cli.fault_diode_width(sizes))
    current = design.predict(inputs, faulted, devices["ff_hot"])["idd_ma"]
    print(f"mirror_ratio at ff_hot: {current:.2f} mA predicted")
    assert current > 8.0


def test_half_width_fault_is_predicted_past_the_noise_limit(devices):
    inputs, sizes = committed_sizes()
    noise = design.predict(inputs, replace(sizes, m1=sizes.m1 // 2), devices["ss_hot"])["nf_db"]
    print(f"m1_half_width at ss_hot: NF {noise:.2f} dB predicted")
    assert noise > 3.0


@pytest.mark.parametrize("corner", ["tt", "ff_hot"])
def test_current_against_ngspice(devices, corner, tmp_path):
    inputs, sizes = committed_sizes()
    predicted = design.predict(inputs, sizes, devices[corner])["idd_ma"]
    netlist = tmp_path / "lna_core.spice"
    netlist.write_text(finger_form((ROOT / "netlist/lna_core.spice").read_text()))
    deck = ngspice.bench(ROOT / "benches/lna_core/bias.sp", ngspice.corners()[corner], netlist, INCLUDES)
    simulated = ngspice.run(deck, tmp_path / "bias", ("idd_ma",))["idd_ma"]
    print(f"idd at {corner}: {predicted:.3f} mA predicted, {simulated:.3f} mA in ngspice")
    assert predicted == pytest.approx(simulated, rel=0.03)


# BAD INPUT LEAVES THE RECORD

def size(tmp_path, *arguments, environment=None):
    target = tmp_path / "record.toml"
    target.write_text("old record\n")
    result = subprocess.run(
        [sys.executable, "-m", "dhatura_sizer.cli", "size", "lna_core", "--record", str(target),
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


def test_missing_spec_fails(tmp_path):
    result, kept = size(tmp_path, "--spec", str(tmp_path / "absent.limits.toml"))
    assert result.returncode != 0
    assert "absent.limits.toml" in result.stderr
    assert kept == "old record\n"


def test_unknown_corner_fails(tmp_path):
    result, kept = size(tmp_path, "--corner", "nominal")
    assert result.returncode != 0
    assert "nominal" in result.stderr
    assert kept == "old record\n"


def test_failed_simulation_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "dhatura_sizer.cli", "size", "lna_core", "--record", str(tmp_path / "record.toml"),
         "--folder", str(tmp_path / "runs")], capture_output=True, text=True, cwd=ROOT, env=environment, timeout=600)
    assert result.returncode != 0
    assert "ngspice is not on PATH" in result.stderr
    assert not (tmp_path / "record.toml").exists()


# MIM TRIMS OF THE TANKS (STEP 6C)

def test_trims_fall_back_to_the_stated_ones():
    inputs = design.Inputs()
    sizes = design.Sizes(m1=40, m2=18, lg=4e-9, ls=0.45e-9, l1=3.4e-9, l2=3.4e-9, l3=5.5e-9, c3=125e-15, cm=125e-15)
    assert design.tank_trims(inputs, sizes) == (inputs.c1, inputs.c2)
    trimmed = replace(sizes, c1=0.9 * inputs.c1, c2=0.8 * inputs.c2)
    assert design.tank_trims(inputs, trimmed) == (0.9 * inputs.c1, 0.8 * inputs.c2)


def test_trimmed_tanks_are_written_to_the_record():
    inputs = design.Inputs()
    sizes = sizing.snapped(design.Sizes(m1=40, m2=18, lg=4e-9, ls=0.45e-9, l1=3.4e-9, l2=3.4e-9, l3=5.5e-9,
                                        c3=125e-15, cm=125e-15, c1=0.85 * inputs.c1, c2=inputs.c2))
    text = sizing.text(inputs, sizes)
    side_c1 = float(text.split("[cap.C1]")[1].split("width_um = ")[1].split()[0])
    side_c2 = float(text.split("[cap.C2]")[1].split("width_um = ")[1].split()[0])
    # hand calculation: a square MIM of side s um has 1.5e-3 s^2 + 0.16 s fF
    assert design.mim_capacitance(side_c1, side_c1, 1) == pytest.approx(0.85 * inputs.c1, rel=0.01)
    assert design.mim_capacitance(side_c2, side_c2, 1) == pytest.approx(inputs.c2, rel=0.01)
    assert sizes.c1 == design.mim_capacitance(side_c1, side_c1, 1)


def test_trims_move_the_tanks_up_in_frequency(devices):
    # Smaller C1 and C2 with L1 and L2 kept raise the interstage resonance: the slow, hot corner
    # (MIM 10% up) gains, as step 6c expects.
    inputs, sizes = committed_sizes()
    corner = devices["ss_hot"]
    plain = design.predict(inputs, replace(sizes, c1=inputs.c1 / 0.9, c2=inputs.c2 / 0.9, c3=sizes.c3 / 0.9), corner)
    trimmed = design.predict(inputs, sizes, corner)
    assert trimmed["s21_db"] > plain["s21_db"] + 0.2


def test_committed_record_is_the_tools(tmp_path):
    result, text = size(tmp_path)
    assert result.returncode == 0, result.stderr
    assert text.startswith("# Generated by 'dhatura-sizer size'")
    for corner in CORNERS:
        assert any(line.strip().startswith(corner) for line in result.stdout.splitlines())
    assert text == (ROOT / "design/lna_core.sizing.toml").read_text(), \
        "the committed record is not the default sizing of the tool: run 'make size' and commit the result"


def test_impossible_specification_names_its_miss(tmp_path):
    committed = (ROOT / "design/lna_core.sizing.toml").read_text()
    result, text = size(tmp_path, "--spec", spec_copy(tmp_path, 'figure = "noise.nf_db"\nmax = 3.0',
                                                       'figure = "noise.nf_db"\nmax = 0.5'))
    assert result.returncode == 0, result.stderr
    assert "predicted miss: nf:" in result.stdout
    assert any(line.strip().startswith('"nf: ') for line in text.split("[prediction]")[1].splitlines())
    assert (ROOT / "design/lna_core.sizing.toml").read_text() == committed
