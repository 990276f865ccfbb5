import math

import numpy as np
import pytest
from scipy.interpolate import make_interp_spline
from scipy.linalg import expm

from dhatura_sizer.mixer import equations
from test_mixer_design import IdealSwitch

ROOM = equations.T0 - equations.ZERO_CELSIUS


class TableSwitch(IdealSwitch):
    """A switch whose channel conductance is a smooth table of the gate voltage, as the kit's is."""

    def __init__(self, on_siemens=1 / 400.0, threshold=0.45, swing=0.04, **others):
        super().__init__(on_siemens=on_siemens, threshold=threshold, **others)
        self.vgs = np.round(np.arange(-0.3, 1.6001, 0.01), 6)
        excess = swing * np.logaddexp(0, (self.vgs - threshold) / swing)
        self.columns = {"gds": on_siemens * excess / 0.5}

    def _inside(self, vgs):
        return np.asarray(vgs, dtype=float)

    def conductance(self, fingers, vgs):
        return fingers * np.interp(vgs, self.vgs, self.columns["gds"])


def network(crf=4e-12):
    return equations.Network(fingers=(20, 20), bias_v=0.6, crf=crf, clo=(1e-6, 1e-6), rg=(1e9, 1e9))


# SOLVER

def test_periodic_solution_against_matrix_exponentials():
    model = equations.TrackAndHold(TableSwitch(source_f=1e-15, drain_f=1e-15), network(), steps=72)
    omega = 2 * math.pi * 5.4e9
    drive = np.zeros((model.steps, 4))
    drive[:, 0] = 1 / 50
    drive[:, 2] = np.sqrt(model.conductances[0])
    dt = model.period / model.steps
    steps = []
    for step in range(model.steps):
        matrix = np.zeros((5, 5), dtype=complex)
        matrix[:4, :4] = -model.inverse @ model.conductance(step) - 1j * omega * np.eye(4)
        matrix[:4, 4] = model.inverse @ drive[step]
        steps.append(expm(matrix * dt))
    whole = np.eye(5, dtype=complex)
    for transition in steps:
        whole = transition @ whole
    state = np.append(np.linalg.solve(np.eye(4) - whole[:4, :4], whole[:4, 4]), 1.0)
    hand = []
    for transition in steps:
        hand.append(state[:4])
        state = transition @ state
    found = model.periodic(omega, lambda step: drive[step])
    assert np.allclose(found, np.array(hand), rtol=1e-9, atol=1e-12 * np.max(np.abs(hand)))


# NOISE FIGURE

@pytest.mark.parametrize("ohm", [10.0, 50.0])
def test_noise_figure_of_hard_switches_is_the_closed_form(ohm):
    # Without IF capacitor or Crf each IF node is the source through Rs + R into the noiseless load
    # while its switch conducts, so the IF is the source and the switch's noise times a square wave.
    conditions = equations.Conditions(load_f=1e-18)
    net = equations.Network(fingers=(1, 1), bias_v=0.6, crf=1e-6, clo=(1e-6, 1e-6), rg=(1e9, 1e9))
    model = equations.TrackAndHold(IdealSwitch(on_siemens=1 / ohm), net, conditions)
    hand = 10 * math.log10(math.pi ** 2 / 8 * (1 + ohm / 50))
    assert model.noise_figure_db(ROOM) == pytest.approx(hand, abs=0.1)


def test_noise_sum_has_converged_on_a_sampling_network():
    model = equations.TrackAndHold(TableSwitch(), network())
    assert model.noise_figure_db(27.0, 20) == pytest.approx(model.noise_figure_db(27.0, 80), abs=0.01)


def test_channel_noise_scales_with_temperature_and_the_source_does_not():
    model = equations.TrackAndHold(TableSwitch(), network())
    cold, hot = model.noise_terms(ROOM), model.noise_terms(2 * equations.T0 - equations.ZERO_CELSIUS)
    assert hot["source"] == pytest.approx(cold["source"])
    assert hot["M1"] == pytest.approx(2 * cold["M1"]) and hot["M2"] == pytest.approx(2 * cold["M2"])
    assert cold["M1"] == pytest.approx(cold["M2"], rel=1e-6)


def test_sampling_network_noise_lies_above_the_source_alone():
    terms = equations.TrackAndHold(TableSwitch(), network()).noise_terms(ROOM)
    assert terms["source"] > 1.0 and terms["M1"] > 0


# INTERCEPT

def test_slopes_of_a_cubic_table():
    device = TableSwitch()
    device.columns = {"gds": 1e-3 * device.vgs ** 3}
    first, second = equations.conductance_slopes(device, 2, np.array([0.5, 1.0]))
    assert first == pytest.approx(2 * 3e-3 * np.array([0.25, 1.0]), rel=1e-6)
    assert second == pytest.approx(2 * 6e-3 * np.array([0.5, 1.0]), rel=1e-6)


def test_intercept_against_a_transient_of_the_same_currents():
    # The network is stepped through two tones 20 MHz apart with the channels' second- and
    # third-order currents of the last step as sources, and the IM3 read from one 50 ns window.
    device = TableSwitch(source_f=1e-15, drain_f=1e-15)
    model = equations.TrackAndHold(device, network(), steps=240)
    found = model.intercepts()

    scale, rates, modes, decays, _ = model._modes()
    dt = model.period / model.steps
    share = np.where(rates * dt < 1e-8, dt, -np.expm1(-rates * dt) / np.where(rates > 0, rates, 1.0))
    feeds = np.einsum("sij,sj,skj->sik", modes, share, modes) @ scale
    slopes = [equations.conductance_slopes(device, fingers, gate) for fingers, gate in zip((20, 20), model.gates)]
    amplitude = 0.01
    window = 265 * model.steps
    state = np.zeros(4)
    out = np.empty(window)
    def currents(volts, step):
        found = np.zeros(4)
        for index, (first, second) in enumerate(slopes):
            near, far = volts[1], volts[2 + index]
            current = first[step] / 2 * (far ** 2 - near ** 2) + second[step] / 6 * (near ** 3 - far ** 3)
            found[1] -= current
            found[2 + index] += current
        return found

    # Each step is taken twice, the second time with the currents at its middle (Heun).
    for count in range(window + 20 * model.steps):
        step = count % model.steps
        time = (count + 0.5) * dt
        source = np.zeros(4)
        source[0] = amplitude * (math.cos(2 * math.pi * 5.40e9 * time) + math.cos(2 * math.pi * 5.42e9 * time)) / 50
        start = scale @ state
        guess = decays[step] @ state + feeds[step] @ (source + currents(start, step))
        state = decays[step] @ state + feeds[step] @ (source + currents((start + scale @ guess) / 2, step))
        if count >= 20 * model.steps:
            out[count - 20 * model.steps] = (scale @ state)[2] - (scale @ state)[3]
    bins = 2 * np.abs(np.fft.rfft(out)) / window
    level = 10 * math.log10(amplitude ** 2 / 400 / 1e-3)
    fundamental = 10 * math.log10(bins[5] * bins[6])
    for side, index in (("lower", 4), ("upper", 7)):
        assert found[side] == pytest.approx(level + (fundamental - 20 * math.log10(bins[index])) / 2, abs=0.1)
