"""Track-and-hold equations of the passive mixer (our own derivation).

Each IF node is a capacitor that tracks the RF node through the source and the switch while its
switch conducts and decays through the IF load while it is off. With the RF node's coupling
capacitor and the capacitance of the common node the circuit is linear and periodically
time-varying in the LO: C v' = -G(t) v + b vs + u(t) over the nodes (RF pin, X, IFP, IFN), where
G(t) holds the two channel conductances at the gate voltages of that instant. For a source
vs = Re{e^(j w t)} the response is v = Re{e^(j w t) H(t)} with H periodic in the LO, and

    H' = (C^-1 (-G(t)) - j w) H + C^-1 b,

which is solved exactly over one LO period with G held constant in each of STEPS steps. The IF
tone at w - w_LO is then H's Fourier coefficient of order -1, so the conversion gain keeps the
memory of the IF capacitors and the overlap of the two switches around the LO crossings, which a
memoryless 2/pi does not. The LO leak is the periodic response to the charge that the gates'
capacitances pump into X and into the IF nodes.

The noise figure sums, for the source's resistor and each switch's channel, the power of the IF
coefficients of drives at w_IF + k w_LO for |k| up to HARMONICS. On the record's network the sum at
20 and at 80 harmonics agree within 0.001 dB. Without IF capacitors the terms fall only as 1/k^2,
and 40 harmonics then read 0.04 dB under (pi^2/8)(1 + R/Rs).

The IIP3 is a Volterra solution on the same network. The channel is taken as
i(p -> q) = F(vg - vq) - F(vg - vp) with F' = gds at Vds = 0 from the kit's table.

Approximations: the gates are taken as AC ground for the RF signal, the capacitances at the
nodes as their averages over the LO cycle, and each gate's voltage as a sine of the amplitude
that the LO source gives through its coupling capacitor. For the IIP3 the channel has no body
effect (the kit's switch raises its threshold by about 0.14 V per volt on source and drain,
which would lower the IIP3 by about 1.1 dB), the gate and overlap capacitances are linear (their
second- and third-order charges moved the IIP3 by 0.06 to 0.11 dB), and the expansion is about
0 V on X and the IF nodes rather than the LO's own ripple there (about 20 mV on X and 50 mV peak
to peak on the IF nodes, which moved the IIP3 by 0.04 dB).

The IIP3 is the small-signal limit. ngspice's worse-side IIP3 of the idealised netlist at tt falls
with the level, from 9.8 dBm at -42 dBm per tone to 5.2 dBm at -16.8 dBm (an IM3 slope near 3.4
over that range), and runs at reltol 1e-8 with half the step moved it by 0.02 dB. The equations
agree with ngspice near the levels of the ip3 bench, not below them.
"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import make_interp_spline

STEPS = 720                 # per LO period; 1440 moved the gain by less than 0.01 dB
TWO_PI = 2 * math.pi
LEAK_FLOOR_DBM = -200.0     # a balanced circuit leaks nothing; its leak is printed as this floor
HARMONICS = 40              # LO harmonics each side in the noise sum
TONES_HZ = (5.40e9, 5.42e9)
BOLTZMANN = 1.380649e-23
T0 = 290.0
ZERO_CELSIUS = 273.15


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

    def _modes(self):
        """Per step, the eigenvalues and vectors of C^-1/2 G C^-1/2, which is symmetric, so that each
        step's transition is exact and cheap for every frequency at once."""
        if hasattr(self, "_eigen"):
            return self._eigen
        values, vectors = np.linalg.eigh(self.capacitance)
        scale = vectors @ np.diag(values ** -0.5) @ vectors.T
        conductances = np.array([self.conductance(step) for step in range(self.steps)])
        rates, modes = np.linalg.eigh(scale @ conductances @ scale)
        rates = np.maximum(rates, 0.0)
        dt = self.period / self.steps
        decays = np.einsum("sij,sj,skj->sik", modes, np.exp(-rates * dt), modes)
        whole = np.eye(4)
        for decay in decays:
            whole = decay @ whole
        self._eigen = (scale, rates, modes, decays, whole)
        return self._eigen

    def responses(self, omegas, drives):
        """Periodic H of H' = (C^-1 (-G) - j omega) H + C^-1 drive for each omega and each drive, sampled
        at the start of each step. drives holds one vector per step, shape (sources, steps, 4); the
        result has shape (omegas, sources, steps, 4)."""
        scale, rates, modes, decays, whole = self._modes()
        omegas = np.atleast_1d(np.asarray(omegas, dtype=float))
        drives = np.asarray(drives, dtype=complex)
        dt = self.period / self.steps

        # PARTICULAR PART OF EACH STEP
        exponent = (rates[None, :, :] + 1j * omegas[:, None, None]) * dt
        small = np.abs(exponent) < 1e-8
        safe = np.where(small, 1.0, exponent)
        share = np.where(small, 1 - exponent / 2, -np.expm1(-safe) / safe) * dt
        projected = np.einsum("ij,msj->msi", scale, drives)
        projected = np.einsum("sji,msj->msi", modes, projected)
        particular = np.einsum("sij,omsj->omsi", modes, share[:, None, :, :] * projected[None])

        # ONE PERIOD FROM REST, THEN FROM THE PERIODIC START
        turn = np.exp(-1j * omegas * dt)[:, None, None]
        state = np.zeros((len(omegas), drives.shape[0], 4), dtype=complex)
        for step in range(self.steps):
            state = turn * np.einsum("ij,omj->omi", decays[step], state) + particular[:, :, step]
        loop = np.eye(4)[None] - np.exp(-1j * omegas * self.period)[:, None, None] * whole[None]
        state = np.linalg.solve(loop[:, None], state[..., None])[..., 0]
        samples = np.empty((len(omegas), drives.shape[0], self.steps, 4), dtype=complex)
        for step in range(self.steps):
            samples[:, :, step] = state
            state = turn * np.einsum("ij,omj->omi", decays[step], state) + particular[:, :, step]
        return np.einsum("ij,omsj->omsi", scale, samples)

    def periodic(self, omega, drive):
        """Periodic H over one LO period of H' = (C^-1 (-G) - j omega) H + C^-1 drive(step), sampled at
        the start of each step."""
        drives = np.array([drive(step) for step in range(self.steps)], dtype=complex)
        return self.responses([omega], drives[None])[0, 0]

    def coefficient(self, samples, order):
        """Fourier coefficient of the given order of a periodic sampled waveform."""
        times = np.arange(self.steps) / self.steps
        return np.mean(samples * np.exp(-1j * TWO_PI * order * times)[:, None], axis=-2)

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


    def _differential(self, samples, order):
        tone = self.coefficient(samples, order)
        return tone[..., 2] - tone[..., 3]

    def noise_figure_db(self, temperature_c, harmonics=HARMONICS):
        """Double-sideband NF referred to T0 and to the source, by harmonic transfer to the IF.

        Every source of noise is driven at w_IF + k w_LO for k from -harmonics to harmonics and its
        IF coefficient of order -k summed in power: the source's resistor at T0, and each switch's
        channel as a current from X into its IF node of density 4 k T g(t) at the corner's
        temperature, which is the drive scaled by the root of the conductance. The IF load is
        noiseless. The signal is the source's part at k = +1 and -1."""
        terms = self.noise_terms(temperature_c, harmonics)
        return 10 * math.log10(sum(terms.values()))

    def noise_terms(self, temperature_c, harmonics=HARMONICS):
        """Output noise at the IF of each source over the source's own k = +1 and -1 part."""
        conditions = self.conditions
        orders = np.arange(-harmonics, harmonics + 1)
        omegas = TWO_PI * (conditions.if_hz + orders * conditions.lo_hz)
        drives = np.zeros((3, self.steps, 4))
        drives[0, :, 0] = 1 / conditions.source_ohm
        for index, conductance in enumerate(self.conductances):
            root = np.sqrt(np.maximum(conductance, 0.0))
            drives[1 + index, :, 1] = -root
            drives[1 + index, :, 2 + index] = root
        samples = self.responses(omegas, drives)
        power = np.array([np.abs(self._differential(samples[row], -order)) ** 2
                          for row, order in enumerate(orders)])
        source = BOLTZMANN * T0 * conditions.source_ohm * power[:, 0]
        channel = BOLTZMANN * (temperature_c + ZERO_CELSIUS) * power[:, 1:]
        signal = source[harmonics - 1] + source[harmonics + 1]
        return {"source": float(np.sum(source)) / signal, "M1": float(np.sum(channel[:, 0])) / signal,
                "M2": float(np.sum(channel[:, 1])) / signal}

    def iip3_dbm(self, tones=TONES_HZ):
        """IIP3 of the worse IM3 side, referred to the available power of the source (see intercepts)."""
        return min(self.intercepts(tones).values())

    def intercepts(self, tones=TONES_HZ):
        """IIP3 of each IM3 side by a Volterra solution on the periodic network.

        A symmetric channel carries i(p -> q) = F(vg - vq) - F(vg - vp) with F' = g at Vds = 0, so
        about the LO state its second- and third-order currents are (g'/2)(vq^2 - vp^2) and
        (g''/6)(vp^3 - vq^3), with the slopes taken at each instant's gate voltage. The first-order
        responses to the two tones give the second-order ones at 2 w1 and w1 - w2, and with them
        the third-order current at 2 w1 - w2, whose IF coefficient is the IM3. The fundamental is
        the mean in dB of the two IF tones, as in the two-tone post script."""
        conditions = self.conditions
        order = -1 if min(tones) > conditions.lo_hz else 1
        slopes = [conductance_slopes(self.switch, fingers, gate)
                  for fingers, gate in zip(self.network.fingers, self.gates)]
        quadratic = [first / 2 for first, _ in slopes]
        cubic = [second / 6 for _, second in slopes]
        directions = np.zeros((2, 4))
        directions[:, 1] = -1
        directions[0, 2] = directions[1, 3] = 1

        def middle(samples):
            return (samples + np.roll(samples, -1, axis=-2)) / 2

        def solve(omega, drive):
            return middle(self.responses([omega], drive[None])[0, 0])

        def currents(second, third):
            drive = np.zeros((self.steps, 4), dtype=complex)
            for index in range(2):
                drive += directions[index] * (second[index] + third[index])[:, None]
            return drive

        source = np.zeros((self.steps, 4))
        source[:, 0] = 1 / conditions.source_ohm
        omega = [TWO_PI * tone for tone in tones]
        first = [solve(value, source) for value in omega]
        fundamental = [abs(self._differential(self.periodic(value, lambda step: source[step]), order))
                       for value in omega]
        level = math.sqrt(fundamental[0] * fundamental[1])

        found = {}
        for side, (near, far) in (("lower", (0, 1)), ("upper", (1, 0))):
            one, other = first[near], np.conj(first[far])
            double = []
            for a, b, weight, frequency in ((one, one, 1, 2 * omega[near]), (one, other, 2, omega[near] - omega[far])):
                second = [weight * quadratic[index] * (a[:, 2 + index] * b[:, 2 + index] - a[:, 1] * b[:, 1])
                          for index in range(2)]
                double.append(solve(frequency, currents(second, [0, 0])))
            twice, difference = double
            second = [2 * quadratic[index] * (twice[:, 2 + index] * other[:, 2 + index]
                                              + difference[:, 2 + index] * one[:, 2 + index]
                                              - twice[:, 1] * other[:, 1] - difference[:, 1] * one[:, 1])
                      for index in range(2)]
            third = [3 * cubic[index] * (one[:, 1] ** 2 * other[:, 1] - one[:, 2 + index] ** 2 * other[:, 2 + index])
                     for index in range(2)]
            product = 2 * omega[near] - omega[far]
            samples = self.responses([product], currents(second, third)[None])[0, 0]
            im3 = abs(self._differential(samples, order))
            if im3 <= 0:
                raise EquationError(f"{self.switch.corner}: no {side} IM3 at the IF")
            # unit phasors per tone, so the open-circuit amplitude at the intercept is 2 sqrt(level / im3)
            amplitude = 2 * math.sqrt(level / im3)
            found[side] = 10 * math.log10(amplitude ** 2 / (8 * conditions.source_ohm) / 1e-3)
        return found


def conductance_slopes(switch, fingers, vgs):
    """g' and g'' of the whole switch at Vds = 0 over the gate voltage, from a quintic spline through
    the table of one finger."""
    spline = make_interp_spline(switch.vgs, switch.columns["gds"], k=5)
    vgs = switch._inside(vgs)
    return fingers * spline(vgs, 1), fingers * spline(vgs, 2)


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
