import math
from dataclasses import replace

import numpy as np
import pytest

from dhatura_sizer import ngspice, record
from dhatura_sizer.mixer import cli, design, equations, switch
from project import ROOT

LIMITS = ROOT / "signoff/mixer.limits.toml"


class IdealSwitch:
    """A switch of the equations' interface with a stated conductance and linear capacitances."""

    def __init__(self, on_siemens=1 / 10.0, threshold=0.6, source_f=0.0, drain_f=0.0, corner="ideal"):
        self.on_siemens = on_siemens
        self.threshold = threshold
        self.source_f = source_f
        self.drain_f = drain_f
        self.corner = corner
        self.cap = "typ"
        self.vdd = 1.2
        self.rppd = {0.5: (0.0, 500.0)}

    def conductance(self, fingers, vgs):
        return fingers * np.where(np.asarray(vgs) > self.threshold, self.on_siemens, 1e-12)

    def on_resistance(self, fingers, vgs):
        return 1 / (fingers * self.on_siemens)

    def source_side(self, fingers, vgs):
        return fingers * self.source_f * np.ones_like(np.asarray(vgs, dtype=float))

    def drain_side(self, fingers, vgs):
        return fingers * self.drain_f * np.ones_like(np.asarray(vgs, dtype=float))

    def gate_capacitance(self, fingers, vgs):
        return self.source_side(fingers, vgs) + self.drain_side(fingers, vgs)

    def junction(self, fingers, side):
        return 1e-19

    def resistance(self, width_um, length_um):
        end, slope = self.rppd[width_um]
        return end + slope * length_um


# HAND FIGURES

def test_memoryless_gain_is_four_over_pi_of_the_divider():
    # IF capacitors of 1e-18 F leave no memory: each IF node is the source through the divider
    # RL / (Rs + Ron + RL) while its switch conducts and zero otherwise, so the differential IF is
    # that divider times a square wave, whose first harmonic has amplitude 4/pi.
    conditions = equations.Conditions(load_f=1e-18)
    net = equations.Network(fingers=(1, 1), bias_v=0.6, crf=1e-6, clo=(1e-6, 1e-6), rg=(1e9, 1e9))
    model = equations.TrackAndHold(IdealSwitch(on_siemens=1 / 10.0), net, conditions, steps=1440)
    divider = 500 / (50 + 10 + 500)
    hand = 20 * math.log10(4 / math.pi * divider)
    assert model.conversion_gain_db() == pytest.approx(hand, abs=0.1)


def test_sampling_gain_lies_above_the_memoryless_one():
    net = equations.Network(fingers=(1, 1), bias_v=0.6, crf=1e-6, clo=(1e-6, 1e-6), rg=(1e9, 1e9))
    sampled = equations.TrackAndHold(IdealSwitch(), net).conversion_gain_db()
    memoryless = equations.TrackAndHold(IdealSwitch(), net, equations.Conditions(load_f=1e-18)).conversion_gain_db()
    assert sampled > memoryless + 3


def test_leak_of_one_gate_capacitance_into_the_source():
    # M2 has no fingers' worth of capacitance and both switches stay off, so the whole current
    # omega C A of M1's source-side capacitance flows into the 50 ohm source: P = (omega C A)^2 R / 2.
    class Unequal(IdealSwitch):
        def source_side(self, fingers, vgs):
            return (self.source_f if fingers == 2 else 0.0) * np.ones_like(np.asarray(vgs, dtype=float))

        def drain_side(self, fingers, vgs):
            return np.zeros_like(np.asarray(vgs, dtype=float))

    device = Unequal(threshold=10.0, source_f=10e-15)
    conditions = equations.Conditions()
    net = equations.Network(fingers=(2, 1), bias_v=0.6, crf=1e-6, clo=(1e-6, 1e-6), rg=(1e9, 1e9))
    model = equations.TrackAndHold(device, net, conditions, steps=1440)
    amplitude = model.amplitudes[0]
    current = 2 * math.pi * conditions.lo_hz * 10e-15 * amplitude
    hand = 10 * math.log10(current ** 2 * 50 / 2 / 1e-3)
    assert model.lo_leak_dbm() == pytest.approx(hand, abs=0.1)


def test_balanced_switches_leak_nothing():
    device = IdealSwitch(source_f=10e-15, drain_f=10e-15)
    net = equations.Network(fingers=(2, 2), bias_v=0.6, crf=4e-12, clo=(1e-12, 1e-12), rg=(1e4, 1e4))
    assert equations.TrackAndHold(device, net).lo_leak_dbm() == equations.LEAK_FLOOR_DBM


def test_gate_amplitude_of_a_linear_gate():
    device = IdealSwitch(source_f=20e-15, drain_f=20e-15)
    omega = 2 * math.pi * 5.3e9
    gate = 1 / (1j * omega * 40e-15 + 1 / 1e4)
    hand = 0.6 * abs(gate / (gate + 50 + 1 / (1j * omega * 1e-12)))
    assert equations.gate_amplitude(device, 1, 0.6, 1e-12, 1e4) == pytest.approx(hand, rel=1e-5)


def test_effective_capacitance_of_a_linear_capacitor():
    assert equations.effective_capacitance(lambda v: 3e-15 * np.ones_like(v), 0.6, 0.5) == pytest.approx(3e-15)


def test_supply_current_and_bias_of_the_divider():
    assert equations.supply_current(1.2, 6e3, 6e3) == pytest.approx(1e-4)
    assert equations.gate_bias(1.2, 9e3, 3e3) == pytest.approx(0.3)


# ROWS AND MISSES

def test_margin_takes_the_sense_of_the_row():
    assert cli.margin(2.1, 2.0, "min") == pytest.approx(0.1)
    assert cli.margin(2.1, 2.0, "max") == pytest.approx(-0.1)


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_misses_name_the_corner_just_past_the_limit(order):
    limits = dict(conv_gain=2.0, lo_leak=-40.0, idd=0.2, nf_dsb=6.0, iip3=5.0)
    values = {"tt": dict(conv_gain_db=2.01, lo_leak_dbm=-200.0, idd_ma=0.1, nf_dsb_db=5.99, iip3_dbm=5.01),
              "ff_hot": dict(conv_gain_db=1.99, lo_leak_dbm=-39.99, idd_ma=0.2001, nf_dsb_db=6.01, iip3_dbm=4.99)}
    states = {name: values[name] for name in order}
    found = cli.misses(states, limits)
    assert len(found) == 5
    assert all("ff_hot" in line for line in found)


def test_spec_limits_read_the_binding_rows():
    limits = cli.spec_limits(LIMITS)
    assert limits["conv_gain"] == 2.0 and limits["lo_leak"] == -40.0 and limits["idd"] == 0.2
    assert limits["nf_dsb"] == 6.0 and limits["iip3"] == 5.0


def test_spec_limits_without_a_row_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\nkit = "ihp-sg13g2"\n[[spec]]\nname = "conv_gain"\nmin = 2.0\n')
    with pytest.raises(ngspice.SimulationError, match="lo_leak"):
        cli.spec_limits(path)


# DESIGN ORDER ON IDEAL SWITCHES

def ideal_corners():
    return {"slow": IdealSwitch(on_siemens=1 / 400.0, corner="slow", source_f=0.5e-15, drain_f=0.5e-15),
            "fast": IdealSwitch(on_siemens=1 / 300.0, corner="fast", source_f=0.5e-15, drain_f=0.5e-15)}


def test_ratio_takes_the_highest_that_keeps_the_margin():
    lines = []
    inputs = design.Inputs(ratios=(0.45, 0.5, 0.55))
    least = min(design.least_gain(inputs, replace(design.Sizes(), ratio=0.55), ideal_corners())[0], 99)
    sizes = design.choose_ratio(inputs, ideal_corners(), least - inputs.gain_margin_db - 0.01, lines.append)
    assert sizes.ratio == 0.55


def test_no_ratio_just_past_the_margin_fails():
    inputs = design.Inputs(ratios=(0.5,))
    gain = design.least_gain(inputs, replace(design.Sizes(), ratio=0.5), ideal_corners())[0]
    with pytest.raises(design.DesignError):
        design.choose_ratio(inputs, ideal_corners(), gain - inputs.gain_margin_db + 0.01, lambda line: None)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_least_gain_picks_the_lower_corner_in_either_order(order):
    corners = ideal_corners()
    gains = {name: design.predict(design.Inputs(), design.Sizes(), corners[name], False)[0]["conv_gain_db"]
             for name in corners}
    assert gains["slow"] != gains["fast"]
    gain, corner = design.least_gain(design.Inputs(), design.Sizes(), {name: corners[name] for name in order})
    assert corner == min(gains, key=gains.get) and gain == min(gains.values())


def test_half_width_fault_halves_m1_only():
    assert design.half_width(design.Sizes(fingers=(20, 20))).fingers == (10, 20)


# THE KIT

@pytest.fixture(scope="module")
def kit_switches(tmp_path_factory):
    return switch.characterise_corners(list(ngspice.corners(LIMITS)), ROOT / "build/characterise/mixer", LIMITS)


def test_on_resistance_is_the_triode_current_at_the_gate(kit_switches):
    tt = kit_switches["tt"]
    current = float(np.interp(1.15, tt.vgs, tt.current))
    assert tt.on_resistance(20, 1.15) == pytest.approx(tt.triode_vds / (20 * current))
    # the channel conductance at Vds = 0 and the triode current at 10 mV agree within 2%
    assert tt.on_resistance(20, 1.15) * tt.conductance(20, 1.15) == pytest.approx(1, abs=0.02)


def test_on_resistance_falls_with_the_gate_and_rises_at_ss_hot(kit_switches):
    tt, slow = kit_switches["tt"], kit_switches["ss_hot"]
    assert tt.on_resistance(20, 1.2) < tt.on_resistance(20, 1.0)
    assert slow.on_resistance(20, 1.15) > tt.on_resistance(20, 1.15)


def test_gate_outside_the_table_fails(kit_switches):
    with pytest.raises(switch.SwitchError, match="leaves the table"):
        kit_switches["tt"].conductance(20, 1.7)


def test_committed_record_is_the_one_the_tool_writes(tmp_path, capsys):
    path = tmp_path / "mixer_core.sizing.toml"
    assert cli.main(["--record", str(path), "--folder", str(ROOT / "build/characterise/mixer")]) == 0
    assert path.read_text() == (ROOT / "design/mixer_core.sizing.toml").read_text()
    printed = capsys.readouterr().out
    assert "lo_switch_half_width" in printed and "catch margin" in printed and "LO load" in printed
    assert "NF DSB (dB)" in printed and "IIP3 (dBm)" in printed
    record.load(path)


def test_record_sizes_round_trip():
    loaded = record.load(ROOT / "design/mixer_core.sizing.toml")
    sizes = design.sizes_from_record(loaded)
    assert design.record_text(design.Inputs(), replace(sizes, ratio=0.5)).splitlines()[2:] == \
        (ROOT / "design/mixer_core.sizing.toml").read_text().splitlines()[2:]


# WRONG OR MISSING INPUTS

def test_unknown_kit_fails_clearly(tmp_path, capsys):
    path = tmp_path / "nokit.limits.toml"
    path.write_text((LIMITS.read_text()).replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(ngspice.SimulationError, match="unknown kit 'nokit'"):
        switch.characterise_corners(["tt"], tmp_path / "runs", path)
    assert cli.main(["--spec", str(path), "--record", str(tmp_path / "record.toml"), "--folder", str(tmp_path)]) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "record.toml").exists()


def test_corner_of_an_unknown_kit_fails(tmp_path):
    corner = dict(process="tt", vdd=1.2, temp=27.0, res="typ", cap="typ", kit="nokit")
    with pytest.raises(ngspice.SimulationError, match="nokit"):
        switch.corner_run("tt", corner, tmp_path)


def test_garbled_table_fails():
    result = dict(vgs=[0.0, 0.5, 1.0], id=[0.0, 2e-5, 1e-5], cgs=[0, 0, 0], cgd=[0, 0, 0], cgsol=[0, 0, 0],
                  cgdol=[0, 0, 0], cjs=[0, 0, 0], cjd=[0, 0, 0])
    with pytest.raises(switch.SwitchError, match="does not rise"):
        switch.check(result, "case")
    result.update(id=[0.0, 1e-5, 2e-5], cgs=[0, -1e-15, 0])
    with pytest.raises(switch.SwitchError, match="negative"):
        switch.check(result, "case")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="no corner"):
        switch.characterise_corners(["nocorner"], tmp_path, LIMITS)


# BALANCE OF NF AND IIP3

class FakeModel:
    def __init__(self, nf_db, iip3_dbm):
        self.nf_db, self.iip3 = nf_db, iip3_dbm

    def noise_figure_db(self, temperature_c, harmonics):
        return self.nf_db

    def iip3_dbm(self):
        return self.iip3


BALANCE_LIMITS = {"conv_gain": 2.0, "nf_dsb": 6.0, "iip3": 5.0}


def fake_predict(figures):
    """predict() of the design order, reading gain, NF and IIP3 by the switch's corner name."""
    def predict(inputs, sizes, switch, divider=True):
        gain, nf_db, iip3_dbm = figures[switch]
        return {"conv_gain_db": gain}, FakeModel(nf_db, iip3_dbm)
    return predict


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_least_margin_picks_the_least_row_and_corner_in_either_order(order, monkeypatch):
    figures = {"slow": (5.0, 4.0, 5.9), "fast": (4.0, 5.4, 7.0)}
    monkeypatch.setattr(design, "predict", fake_predict(figures))
    switches = {name: name for name in order}
    found = design.least_margin(design.Inputs(), design.Sizes(), switches, BALANCE_LIMITS, {"slow": 85, "fast": 27})
    assert found[1:] == ("nf_dsb", "fast") and found[0] == pytest.approx(0.6)


@pytest.mark.parametrize("offset, kept", [(-0.01, False), (0.01, True)])
def test_least_margin_needs_the_gain_margin_just_past_it(offset, kept, monkeypatch):
    inputs = design.Inputs()
    gain = BALANCE_LIMITS["conv_gain"] + inputs.gain_margin_db + offset
    monkeypatch.setattr(design, "predict", fake_predict({"tt": (gain, 4.0, 6.0)}))
    found = design.least_margin(inputs, design.Sizes(), {"tt": "tt"}, BALANCE_LIMITS, {"tt": 27})
    assert (found is not None) == kept


@pytest.mark.parametrize("counts", [(12, 16, 20), (20, 16, 12)])
def test_balance_takes_the_greatest_least_margin_in_either_order(counts, monkeypatch):
    margins = {12: 0.4, 16: 0.9, 20: 0.7, 0.45: 0.5}

    def least(inputs, sizes, switches, limits, temperatures):
        key = sizes.fingers[0] if sizes.ratio == 0.5 else sizes.ratio
        return (margins[key], "nf_dsb", "tt")

    monkeypatch.setattr(design, "least_margin", least)
    inputs = design.Inputs(finger_counts=counts, ratios=(0.5, 0.45))
    sizes = design.balance(inputs, replace(design.Sizes(), ratio=0.5), {}, BALANCE_LIMITS, {}, lambda line: None)
    assert sizes.fingers == (16, 16) and sizes.ratio == 0.5


def test_balance_without_a_candidate_that_keeps_the_gain_fails(monkeypatch):
    monkeypatch.setattr(design, "least_margin", lambda *arguments: None)
    with pytest.raises(design.DesignError, match="gain margin"):
        design.balance(design.Inputs(finger_counts=(12, 16)), design.Sizes(), {}, BALANCE_LIMITS, {}, lambda line: None)
