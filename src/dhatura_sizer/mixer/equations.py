"""Track-and-hold equations of the passive mixer (our own derivation).

Each IF node is a capacitor that tracks the RF node through the source and the switch while its
switch conducts and decays through the IF load while it is off. With the RF node's coupling
capacitor and the capacitance of the common node the circuit is linear and periodically
time-varying in the LO: C v' = -G(t) v + b vs + u(t) over the nodes (RF pin, X, IFP, IFN), where
G(t) holds the two channel conductances at the gate voltages of that instant. For a source
vs = Re{e^(j w t)} the response is v = Re{e^(j w t) H(t)} with H periodic in the LO, and

    H' = (C^-1 (-G(t)) - j w) H + C^-1 b,

which is solved exactly over one LO period by its state-transition matrix, with G held constant
in each of STEPS steps. The IF tone at w - w_LO is then H's Fourier coefficient of order -1, so
the conversion gain keeps the memory of the IF capacitors and the overlap of the two switches
around the LO crossings, which a memoryless 2/pi does not. The LO leak is the periodic response
to the charge that the gates' capacitances pump into X and into the IF nodes.

Approximations: the gates are taken as AC ground for the RF signal, the capacitances at the
nodes as their averages over the LO cycle, and each gate's voltage as a sine of the amplitude
that the LO source gives through its coupling capacitor.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.linalg import expm

STEPS = 720                 # per LO period; 1440 moved the gain by less than 0.01 dB
TWO_PI = 2 * math.pi
LEAK_FLOOR_DBM = -200.0     # a balanced circuit leaks nothing; its leak is printed as this floor


class EquationError(Exception):
    pass


@dataclass(frozen=True)
class Conditions:
    """Conditions of the specification."""
    rf_hz: float = 5.4e9
    lo_hz: float = 5.3e9
    source_ohm: float = 50.0
    lo_amplitude_v: float = 0.6     # open-circuit amplitude of each LO source
    lo_source_ohm: float = 50.0
    load_ohm: float = 500.0
    load_f: float = 0.5e-12

    @property
    def if_hz(self):
        return abs(self.rf_hz - self.lo_hz)


@dataclass(frozen=True)
class Network:
    """The mixer's parts as the equations take them, in ohm, farad and volt."""
    fingers: tuple          # of M1 and M2
    bias_v: float           # gate bias VB
    crf: float
    clo: tuple              # of Clo1 and Clo2
    rg: tuple               # of Rg1 and Rg2


def phases(steps=STEPS):
    return TWO_PI * (np.arange(steps) + 0.5) / steps


def effective_capacitance(capacitance, bias, amplitude, steps=STEPS):
    """Capacitance of a nonlinear capacitor C(v) seen at the fundamental of v = bias + amplitude cos:
    the sine part of i = C(v) dv/dt over that of a linear capacitor."""
    theta = phases(steps)
    return float(np.mean(capacitance(bias + amplitude * np.cos(theta)) * 2 * np.sin(theta) ** 2))


def gate_amplitude(switch, fingers, bias, clo, rg, conditions=Conditions(), iterations=40):
    """Amplitude of the gate's sine, from the LO source through its coupling capacitor into the
    gate capacitance (at the fundamental) in parallel with the bias resistor."""
    omega = TWO_PI * conditions.lo_hz
    amplitude = conditions.lo_amplitude_v
    for _ in range(iterations):
        cgg = effective_capacitance(lambda v: switch.gate_capacitance(fingers, v), bias, amplitude)
        gate = 1 / (1j * omega * cgg + 1 / rg)
        found = conditions.lo_amplitude_v * abs(gate / (gate + conditions.lo_source_ohm + 1 / (1j * omega * clo)))
        if abs(found - amplitude) < 1e-7:
            return found
        amplitude = 0.5 * (amplitude + found)
    raise EquationError(f"{switch.corner}: the gate amplitude did not settle in {iterations} steps")


def lo_load(switch, fingers, bias, amplitude, clo, rg, conditions=Conditions()):
    """Capacitance that one LO source sees: Clo in series with the gate."""
    omega = TWO_PI * conditions.lo_hz
    cgg = effective_capacitance(lambda v: switch.gate_capacitance(fingers, v), bias, amplitude)
    admittance = 1 / (1 / (1j * omega * clo) + 1 / (1j * omega * cgg + 1 / rg))
    return admittance.imag / omega


class TrackAndHold:
    """The mixer's linear periodically time-varying network at one corner."""

    def __init__(self, switch, network, conditions=Conditions(), steps=STEPS):
        if network.crf <= 0 or min(network.fingers) < 1:
            raise EquationError("the RF capacitor and both switches must be positive")
        self.conditions = conditions
        self.steps = steps
        self.theta = phases(steps)
        self.period = 1 / conditions.lo_hz
        self.amplitudes = tuple(gate_amplitude(switch, fingers, network.bias_v, clo, rg, conditions)
                                for fingers, clo, rg in zip(network.fingers, network.clo, network.rg))
        # M2's LO is in antiphase
        signs = (1.0, -1.0)
        self.gates = [network.bias_v + sign * amplitude * np.cos(self.theta)
                      for sign, amplitude in zip(signs, self.amplitudes)]
        self.conductances = [switch.conductance(fingers, gate) for fingers, gate in zip(network.fingers, self.gates)]
        source_side = sum(float(np.mean(switch.source_side(fingers, gate)))
                          for fingers, gate in zip(network.fingers, self.gates))
        drain_side = [float(np.mean(switch.drain_side(fingers, gate)))
                      for fingers, gate in zip(network.fingers, self.gates)]
        cx = source_side + sum(switch.junction(fingers, "source") for fingers in network.fingers)
        loads = [conditions.load_f + side + switch.junction(fingers, "drain")
                 for side, fingers in zip(drain_side, network.fingers)]
        crf = network.crf
        self.capacitance = np.array([[crf, -crf, 0, 0], [-crf, crf + cx, 0, 0], [0, 0, loads[0], 0],
                                     [0, 0, 0, loads[1]]])
        self.inverse = np.linalg.inv(self.capacitance)
        self.switch = switch
        self.network = network

    def conductance(self, step):
        gs, gl = 1 / self.conditions.source_ohm, 1 / self.conditions.load_ohm
        g1, g2 = self.conductances[0][step], self.conductances[1][step]
        return np.array([[gs, 0, 0, 0], [0, g1 + g2, -g1, -g2], [0, -g1, g1 + gl, 0], [0, -g2, 0, g2 + gl]])

    def periodic(self, omega, drive):
        """Periodic H over one LO period of H' = (C^-1 (-G) - j omega) H + C^-1 drive(step), sampled at
        the start of each step."""
        size = 4
        dt = self.period / self.steps
        transitions = []
        for step in range(self.steps):
            matrix = np.zeros((size + 1, size + 1), dtype=complex)
            matrix[:size, :size] = -self.inverse @ self.conductance(step) - 1j * omega * np.eye(size)
            matrix[:size, size] = self.inverse @ drive(step)
            transitions.append(expm(matrix * dt))
        whole = np.eye(size + 1, dtype=complex)
        for transition in transitions:
            whole = transition @ whole
        start = np.linalg.solve(np.eye(size) - whole[:size, :size], whole[:size, size])
        state = np.append(start, 1.0)
        samples = []
        for transition in transitions:
            samples.append(state[:size].copy())
            state = transition @ state
        return np.array(samples)

    def coefficient(self, samples, order):
        """Fourier coefficient of the given order of a periodic sampled waveform."""
        times = np.arange(self.steps) / self.steps
        return np.mean(samples * np.exp(-1j * TWO_PI * order * times)[:, None], axis=0)

    def conversion_gain_db(self):
        """Differential IF amplitude over half the source's open-circuit amplitude."""
        gs = 1 / self.conditions.source_ohm
        drive = np.array([gs, 0, 0, 0], dtype=complex)
        samples = self.periodic(TWO_PI * self.conditions.rf_hz, lambda step: drive)
        order = -1 if self.conditions.rf_hz > self.conditions.lo_hz else 1
        tone = self.coefficient(samples, order)
        return 20 * math.log10(abs(tone[2] - tone[3]) / 0.5)

    def lo_leak_dbm(self):
        """LO power delivered into the source's resistor by the charge that the gates pump into X and
        the IF nodes."""
        charges = []
        edges = TWO_PI * np.arange(self.steps + 1) / self.steps
        for index, (fingers, sign, amplitude) in enumerate(zip(self.network.fingers, (1.0, -1.0), self.amplitudes)):
            gate = self.network.bias_v + sign * amplitude * np.cos(edges)
            source = _charge(lambda v: self.switch.source_side(fingers, v), gate)
            drain = _charge(lambda v: self.switch.drain_side(fingers, v), gate)
            charges.append((source, drain))
        dt = self.period / self.steps
        currents = np.zeros((self.steps, 4))
        for index, (source, drain) in enumerate(charges):
            currents[:, 1] += np.diff(source) / dt
            currents[:, 2 + index] += np.diff(drain) / dt
        samples = self.periodic(0.0, lambda step: currents[step])
        fundamental = 2 * abs(self.coefficient(samples, 1)[0])
        power = fundamental ** 2 / (2 * self.conditions.source_ohm)
        if power <= 0:
            return LEAK_FLOOR_DBM
        return max(LEAK_FLOOR_DBM, 10 * math.log10(power / 1e-3))


def _charge(capacitance, voltages, points=64):
    """Integral of C(v) from 0 V to each voltage, by the trapezoid rule on a fixed count of points."""
    result = []
    for voltage in voltages:
        grid = np.linspace(0.0, voltage, points)
        values = capacitance(grid)
        result.append(float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid))))
    return np.array(result)


def supply_current(vdd, top_ohm, bottom_ohm):
    return vdd / (top_ohm + bottom_ohm)


def gate_bias(vdd, top_ohm, bottom_ohm):
    return vdd * bottom_ohm / (top_ohm + bottom_ohm)
