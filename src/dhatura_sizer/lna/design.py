"""Design order of Section 5 of the method, and the prediction of a sizing at every corner.

The steps follow "Analytical Expression Based Design of a Low-Voltage FD-SOI CMOS Low-Noise
Amplifier" (IEICE Trans. Fundamentals, 2007), Section 5: current split, overdrive of M1, overdrive
of M2, Lg and Ls from the match, the internal tanks, and our own load-tank step for the gain into
50 ohm.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq, least_squares

from .. import device
from . import equations

# STATED INPUTS
# Values that are not sized by the method. The wiring capacitances are those of the extracted
# first layout (signoff extract). The MIM density and its perimeter term are the kit's nominal
# cap_cmim. The tool moves a whole MIM by 10% at the cap corners, where the kit moves only its area
# term; on the record's MIMs the two differ by less than 0.3%.
MIM_DENSITY = 1.5e-3            # F/m2 (1.5 fF/um2)
MIM_PERIMETER = 40e-18          # F per um of perimeter
MIM_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}


def mim_capacitance(width_um, length_um, count):
    """Nominal capacitance of count equal cap_cmim units."""
    return count * (width_um * length_um * 1e-12 * MIM_DENSITY + 2 * (width_um + length_um) * MIM_PERIMETER)
SPIRAL_OXIDE = 3e-15 / 1e-9     # F/H at each end of a spiral (models/spiral.lib); the supply end is AC ground


@dataclass
class Inputs:
    frequency: float = 5.4e9
    source: float = 50.0
    spiral_q: float = 11.0
    pad_c: float = 50e-15
    pad_r: float = 30.0
    finger_width_um: float = 2.0
    length_um: float = 0.13
    diode_fingers_1: int = 2
    diode_fingers_2: int = 1
    reference_width_um: float = 1.0
    branch_budget: float = 5.30e-3      # first guess of I1 + I2 at tt, which puts the supply near 5.6 mA
    tone_spacing: float = 20e6          # of the two tones whose IIP3 is predicted
    c1: float = 68e-15                  # MIM trims of the internal tanks
    c2: float = 95e-15
    rout: float = 2.0e3                 # Rout below, 0.5 um by 3.85 um of rppd
    # Parts that the method does not size, kept from the first cut: rppd (width, length) and MIM
    # (side, count of equal units), in um, and the stated leads in nH.
    fixed_resistors: dict = field(default_factory=lambda: {"Rb1": (0.5, 4.62), "Rb2": (0.5, 12.17),
                                                           "Rout": (0.5, 3.85)})
    fixed_capacitors: dict = field(default_factory=lambda: {"Cin": (28.40, 3), "Cc": (28.42, 2), "Cb2": (28.68, 8),
                                                            "Cdec": (30.00, 8)})
    leads: dict = field(default_factory=lambda: {"vdd_nh": 1.0, "vss_nh": 1.0, "shared_return_nh": 0.02})
    wiring: dict = field(default_factory=lambda: dict(
        rfin=31.4e-15, gate=12.8e-15, d1=13.2e-15 + 8.0e-15, s2=27.5e-15, drain2=5.5e-15 + 3.6e-15, rfout=9.0e-15))
    correlation: complex = equations.CORRELATION
    delta: float = equations.DELTA
    kappa: float = equations.KAPPA

    def mim(self, name):
        side, count = self.fixed_capacitors[name]
        return mim_capacitance(side, side, count)

    @property
    def cin(self):
        return self.mim("Cin")

    @property
    def cc(self):
        return self.mim("Cc")


@dataclass
class Sizes:
    m1: int
    m2: int
    lg: float
    ls: float
    l1: float
    l2: float
    l3: float
    c3: float
    cm: float
    rref1_um: float = 0.0
    rref2_um: float = 0.0
    m3: int = 2
    m4: int = 1
    diode1_width_um: float = 2.0  # finger width of M3
    diode2_width_um: float = 2.0  # finger width of M4
    c1: float = None              # MIM trims of the internal tanks where step 6c moved them from Inputs
    c2: float = None


def tank_trims(inputs, sizes):
    """C1 and C2 of a sizing: its own trims, or the stated ones."""
    return (inputs.c1 if sizes.c1 is None else sizes.c1), (inputs.c2 if sizes.c2 is None else sizes.c2)


# DEVICE DATA

@dataclass
class CornerDevice:
    name: str
    temp: float
    vdd: float
    cap: str
    fit: device.Fit
    cjd_per_um: float
    cjs_per_um: float
    gamma_alpha: float
    alpha: float
    gate_ohm: float  # gate resistance of one finger
    finger_width_um: float
    table: tuple     # Vgs, and per um gm, gmb, gds, Cgs and Cgd with overlaps, at the supply
    surfaces: dict   # finger width -> the kit's Id surface of one finger
    rppd: dict       # width -> (end ohm, ohm per um of length)

    def current(self, width_um, vgs, vds, finger_um=None, vbs=0.0):
        """The kit model's drain current of a device of fingers finger_um wide (default: the
        characterised finger of M1)."""
        finger = self.finger_width_um if finger_um is None else finger_um
        surface = self.surfaces.get(round(finger, 3))
        if surface is None:
            raise DesignError(f"no characterisation of a {finger:g} um finger at {self.name}; "
                              f"known: {', '.join(f'{width:g} um' for width in self.surfaces)}")
        try:
            return width_um / finger * surface.current(vgs, vds, vbs)
        except device.FitError as error:
            raise DesignError(f"{self.name}: {error}") from None

    def model_current(self, width_um, vgs, vds):
        """Eq. 38 with the fit, as the design order of Section 5 takes it."""
        drain, _ = device.model(self.fit, width_um)
        return float(drain(vgs, vds))

    @property
    def surface(self):
        return self.surfaces[round(self.finger_width_um, 3)]

    def small_signal(self, width_um, vgs, vds, vbs=0.0):
        """gm, gds, gmb, Cgs and Cgd of a device at this bias, and the second and third derivatives of
        its drain current in (Vgs, Vds, Vbs) (taylor). The currents' figures come from the kit's Id
        surface, the capacitances from the kit's operating points at the supply."""
        per_um = self.per_um(vgs)
        scale = width_um / self.finger_width_um
        first, second, third = self.surface.taylor(vgs, vds, vbs)
        return dict(gm=scale * first[0], gds=scale * first[1], gmb=scale * first[2],
                    cgs=width_um * per_um["cgs"], cgd=width_um * per_um["cgd"], taylor=(scale * second, scale * third))

    def per_um(self, vgs):
        voltages, columns = self.table
        if not voltages[0] <= vgs <= voltages[-1]:
            raise DesignError(f"Vgs = {vgs:.3f} V lies outside the small-signal table of {self.name} "
                              f"({voltages[0]:g} to {voltages[-1]:g} V)")
        return {name: float(np.interp(vgs, voltages, column)) for name, column in columns.items()}

    def resistance(self, width_um, length_um):
        end, slope = self.rppd[width_um]
        return end + slope * length_um


def corner_device(result, others=()):
    """Device data of one corner; others are characterisations of further finger widths."""
    fit = device.fit_corner(result)
    point = result["operating_point"]
    width = result["finger_width_um"]
    rppd = {}
    for key, ohm in result["rppd"].items():
        w, l = (float(value) for value in key.split("x"))
        rppd.setdefault(w, []).append((l, ohm))
    lines = {}
    for w, pairs in rppd.items():
        (l1, r1), (l2, r2) = sorted(pairs)[:2]
        slope = (r2 - r1) / (l2 - l1)
        lines[w] = (r1 - slope * l1, slope)
    op = device.operating_point(result)
    voltages, columns = device.small_signal_table(result)
    per_um = {name: column / width for name, column in columns.items()}
    return CornerDevice(
        name=result["corner"], temp=result["temp"], vdd=result["vdd"], cap=result.get("cap", "typ"),
        fit=fit, cjd_per_um=point["cjd"] / width, cjs_per_um=point["cjs"] / width,
        gamma_alpha=op["gamma_alpha"], alpha=point["gm"] / result["gd0"], gate_ohm=op["rg"],
        finger_width_um=width, table=(voltages, per_um),
        surfaces={round(item["finger_width_um"], 3): device.DrainSurface(item) for item in (result, *others)},
        rppd=lines)


# SMALL-SIGNAL FIGURES

@dataclass
class Network:
    """The small-signal network of the LNA at one frequency: Figs. 3 to 6 with the bulk terms, the
    gate resistance, Cc and the gate feed (ours)."""
    omega: float
    devices: tuple        # small-signal figures of M1 and M2
    gate_ohm: float       # gate resistance of M1
    r_eq: float
    x_eq: float
    source: complex       # v_s,eq / v_s
    share: float          # available power ratio of the source side
    y_source: complex     # source branch of M1: Ls with its loss
    ls_branch: complex    # the series Ls alone, for its noise
    y_d1: complex
    y_cc: complex
    y_s2: complex
    y_load: complex       # D2 without M2
    y_c3: complex
    y_out: complex
    y_cg: complex
    y_d: complex          # what the drain of M1 sees
    split: complex        # share of the current into y_d that enters M2

    def stage(self, y_gate=0.0, **injections):
        """Node voltages (gate, source, drain) of the input stage for currents injected into it."""
        first = self.devices[0]
        return equations.input_stage_voltages(1j * self.omega * first["cgs"], 1j * self.omega * first["cgd"],
                                              first["gm"], first["gmb"], first["gds"], self.y_source, self.y_d,
                                              y_gate=y_gate, **injections)

    @property
    def y_gate(self):
        """Admittance from the intrinsic gate of M1 to the source side."""
        return 1 / (complex(self.r_eq, self.x_eq) + self.gate_ohm)

    def m1_output(self):
        """Admittance into the drain of M1 with its gate on the source side."""
        return 1 / self.stage(y_gate=self.y_gate, drain=1.0)[2] - self.y_d

    def cg_source(self):
        """Admittance at S2 without M2: the L2 tank, and through Cc the interstage at D1 and M1."""
        towards = self.y_d1 + self.m1_output()
        return self.y_s2 + self.y_cc * towards / (self.y_cc + towards)

    def cg(self, **injections):
        """Node voltages (source, drain) of the common-gate stage for currents injected into it."""
        second = self.devices[1]
        return equations.cg_stage_voltages(second["gm"], second["gmb"], second["gds"], self.cg_source(), self.y_load,
                                           **injections)

    def m1_response(self):
        """(vgs, vds, vbs) of M1 per unit current from its drain to its source."""
        gate, source, drain = self.stage(y_gate=self.y_gate, source=1.0, drain=-1.0)
        return np.array([gate - source, drain - source, -source])

    def m2_response(self):
        """(vgs, vds, vbs) of M2 per unit current from its drain to its source."""
        source, drain = self.cg(source=1.0, drain=-1.0)
        return np.array([-source, drain - source, -source])


def spiral_admittance(inputs, inductance, omega):
    return 1 / (spiral_resistance(inputs, inductance) + 1j * omega * inductance)


def drain_voltages(inputs, sizes, corner, id1, id2):
    """Vds and Vbs of M1 and M2 with the DC drops of their spirals."""
    ls, l1, l2, l3 = (spiral_resistance(inputs, value) for value in (sizes.ls, sizes.l1, sizes.l2, sizes.l3))
    return corner.vdd - id1 * (ls + l1), -id1 * ls, corner.vdd - id2 * (l2 + l3), -id2 * l2


def network(inputs, sizes, corner, bias_point, omega):
    """The network at omega for the bias (vgs1, vds1, vbs1, vgs2, vds2, vbs2)."""
    vgs1, vds1, vbs1, vgs2, vds2, vbs2 = bias_point
    mim = MIM_CORNER[corner.cap]
    w1 = sizes.m1 * inputs.finger_width_um
    w2 = sizes.m2 * inputs.finger_width_um
    first, second = corner.small_signal(w1, vgs1, vds1, vbs1), corner.small_signal(w2, vgs2, vds2, vbs2)

    # LOAD OF M2: L3, the drain capacitance and the tapped match
    y_c3 = 1j * omega * sizes.c3 * mim
    y_out = output_node(inputs, sizes.cm * mim, omega)
    y_load = (spiral_admittance(inputs, sizes.l3, omega) + 1j * omega * drain_capacitance(inputs, sizes, corner, vgs2)
              + y_c3 * y_out / (y_c3 + y_out))

    # INTERSTAGE: D1 and S2 with Cc between them
    c1, c2 = tank_trims(inputs, sizes)
    y_d1 = (spiral_admittance(inputs, sizes.l1, omega)
            + 1j * omega * (c1 * mim + inputs.wiring["d1"] + SPIRAL_OXIDE * sizes.l1 + corner.cjd_per_um * w1))
    y_s2 = (spiral_admittance(inputs, sizes.l2, omega)
            + 1j * omega * (c2 * mim + inputs.wiring["s2"] + SPIRAL_OXIDE * sizes.l2 + second["cgs"]
                            + corner.cjs_per_um * w2))
    y_cc = 1j * omega * inputs.cc * mim
    y_cg = equations.cg_input_admittance(second["gm"], second["gmb"], second["gds"], y_load)
    y_d, split = equations.coupled_interstage(y_d1, y_cc, y_s2, y_cg)

    # SOURCE SIDE, with the gate feed Rb1 to the mirror's AC ground
    r_eq, l_eq, source = equations.source_transformation_pad_first(
        inputs.source, inputs.pad_c, inputs.pad_r, sizes.lg, spiral_resistance(inputs, sizes.lg),
        inputs.wiring["rfin"] + SPIRAL_OXIDE * sizes.lg, inputs.cin * mim, inputs.wiring["gate"], omega,
        g_gate=1 / feed_resistance(inputs, corner))
    share = equations.available_power_ratio(inputs.source, r_eq, source)

    ls_branch = spiral_admittance(inputs, sizes.ls, omega)
    y_source = ls_branch + 1j * omega * (corner.cjs_per_um * w1 + SPIRAL_OXIDE * sizes.ls)
    return Network(omega=omega, devices=(first, second), gate_ohm=corner.gate_ohm / sizes.m1, r_eq=r_eq,
                   x_eq=omega * l_eq, source=source, share=share, y_source=y_source, ls_branch=ls_branch, y_d1=y_d1,
                   y_cc=y_cc, y_s2=y_s2, y_load=y_load, y_c3=y_c3, y_out=y_out, y_cg=y_cg, y_d=y_d, split=split)


def figures(inputs, sizes, corner, id1, id2, vgs1, vgs2):
    """Gain, NF, IIP3 and input match of a sizing at one bias, by the method's equations.

    The quantities that Eqs. 20 to 32 combine (R_in, X_in, Cgs1,eff, the interstage transfer, R_I,
    chi2 and R_L3) are taken from the network of Figs. 3 to 6 with the bulk terms, the gate
    resistance, Cc and the gate feed (ours); the expressions then combine them as printed.
    """
    omega = 2 * math.pi * inputs.frequency
    vds1, vbs1, vds2, vbs2 = drain_voltages(inputs, sizes, corner, id1, id2)
    bias_point = (vgs1, vds1, vbs1, vgs2, vds2, vbs2)
    net = network(inputs, sizes, corner, bias_point, omega)
    first, second = net.devices
    gm1, cgs1, cgd1 = first["gm"], first["cgs"], first["cgd"]
    gm2, gmb2, gds2, cgs2 = second["gm"], second["gmb"], second["gds"], second["cgs"]
    r_eq, x_eq, share, y_d, y_load = net.r_eq, net.x_eq, net.share, net.y_d, net.y_load
    transfer = abs(net.split)

    # TANKS: the parallel loss of Eq. 10, from the spiral's own admittance
    r_l1, r_l2, r_l3 = (1 / spiral_admittance(inputs, value, omega).real for value in (sizes.l1, sizes.l2, sizes.l3))
    output = equations.output_match_share(y_load, net.y_c3, net.y_out, inputs.source, r_l3)

    # INPUT STAGE
    v_gate, v_source, v_drain = net.stage(gate=1.0)
    z_in = net.gate_ohm + v_gate
    r_in, x_in = z_in.real, z_in.imag
    current_gain = abs(y_d * v_drain)  # current into the interstage per unit gate current
    cgs1_eff = gm1 / (omega * current_gain)
    miller = abs(v_drain / (v_gate - v_source))
    reactance = x_eq + x_in

    # GAIN (Eq. 24 form)
    gain = (share * equations.transducer_gain_effective(r_eq, r_in, r_l3, gm1, cgs1_eff, omega, transfer, reactance)
            * output)

    # NOISE
    # Transfers into the interstage with the gate loaded by the source side: of the source (through
    # the Thevenin admittance), of M1's drain noise, and of the series loss of Ls.
    y_gate = net.y_gate
    into = {}
    for name, injections in (("source", dict(gate=y_gate)), ("drain", dict(source=1.0, drain=-1.0)),
                             ("ls", dict(source=net.ls_branch))):
        into[name] = y_d * net.stage(y_gate=y_gate, **injections)[2]
    drain_path = abs(into["drain"] / into["source"]) ** 2 * current_gain ** 2
    y_m1 = net.m1_output()
    y_source2 = net.cg_source()
    tanks = (abs(net.split * y_d / (y_d + y_m1)) ** 2 / r_l1 + abs(net.y_cg / (y_source2 + net.y_cg)) ** 2 / r_l2)
    m2_share = equations.cg_noise_share(gm2, gmb2, gds2, y_source2, y_load)
    y_m2 = equations.cg_output_admittance(gm2, gmb2, gds2, y_source2)
    gamma1 = corner.gamma_alpha * corner.alpha
    omega_t2 = gm2 / cgs2
    chi2 = (abs(m2_share) ** 2 + (omega / omega_t2) ** 2 * corner.alpha ** 2 * inputs.delta / (inputs.kappa * gamma1)
            * abs(net.y_cg / (y_source2 + net.y_cg)) ** 2)
    terms = equations.noise_terms(dict(
        r_eq=r_eq, r_in=r_in, r_nqs_eff=net.gate_ohm, omega=omega, omega_t1=gm1 / cgs1, omega_t2=omega_t2,
        gm1=gm1, gm2=gm2, r_i=transfer ** 2 / tanks, r_l3=r_l3 / abs(y_load / (y_load + y_m2)) ** 2,
        miller=miller, alpha=cgd1 / cgs1, cgs1_eff=cgs1_eff, factor=cgs1_eff / cgs1, transfer=transfer,
        reactance=reactance, drain_path=drain_path, chi2=chi2,
        gamma1=gamma1, alpha1=corner.alpha, delta1=inputs.delta, kappa1=inputs.kappa,
        gamma2=gamma1, alpha2=corner.alpha, delta2=inputs.delta, kappa2=inputs.kappa,
        correlation=inputs.correlation))
    terms = {name: value / share for name, value in terms.items()}
    terms["input losses"] = equations.input_loss_term(
        share, net.gate_ohm + spiral_resistance(inputs, sizes.ls) * abs(into["ls"] / into["source"]) ** 2, r_eq)
    terms = equations.refer_to_290(terms, corner.temp)
    noise = equations.noise_factor(terms)

    # SIGNAL PER VOLT OF SOURCE EMF
    gate_current = net.source / (complex(r_eq, x_eq) + z_in)
    v_s2 = v_drain * gate_current * net.y_cc / (net.y_cc + net.y_s2 + net.y_cg)
    v_d2 = net.y_cg * v_s2 / y_load
    phasors = dict(vgs1=(v_gate - v_source) * gate_current, vds1=(v_drain - v_source) * gate_current,
                   vbs1=-v_source * gate_current, vgs2=-v_s2, vds2=v_d2 - v_s2, vbs2=-v_s2)

    # IIP3 (ours): each device's IM3 current by a Volterra series with the kit's Taylor coefficients,
    # carried to the load, and the two added as phasors (Eqs. 34 and 35)
    load_current = y_load * v_d2
    to_load = load_current / (y_d * v_drain * gate_current)
    responses = {name: network(inputs, sizes, corner, bias_point, frequency)
                 for name, frequency in (("beat", 2 * math.pi * inputs.tone_spacing), ("double", 2 * omega))}
    first_taylor, second_taylor = first["taylor"], second["taylor"]
    im3 = {
        "M1": equations.intermodulation_current(
            *first_taylor, [phasors["vgs1"], phasors["vds1"], phasors["vbs1"]], responses["beat"].m1_response(),
            responses["double"].m1_response()) * into["drain"] * to_load,
        "M2": equations.intermodulation_current(
            *second_taylor, [phasors["vgs2"], phasors["vds2"], phasors["vbs2"]], responses["beat"].m2_response(),
            responses["double"].m2_response()) * y_load * net.cg(source=1.0, drain=-1.0)[1],
    }

    def iip3_dbm(current):
        amplitude = equations.iip3_amplitude_squared(load_current, 8 / 3 * current)
        return equations.dbm(equations.iip3_watts(amplitude, inputs.source))

    # S11 AT THE PORT
    mim = MIM_CORNER[corner.cap]
    port = equations.port_impedance(
        inputs.pad_c, inputs.pad_r, sizes.lg, spiral_resistance(inputs, sizes.lg),
        inputs.wiring["rfin"] + SPIRAL_OXIDE * sizes.lg, inputs.cin * mim, inputs.wiring["gate"], omega, z_in,
        g_gate=1 / feed_resistance(inputs, corner))

    # Eqs. 36 to 47 as printed, with the fit of Eq. 38, for comparison only
    r_i = transfer ** 2 / tanks
    fit = corner.fit
    c_prime = equations.c_prime_stage1_general(omega, cgs1_eff, r_eq, r_in, net.source)
    av1 = equations.stage1_voltage_gain_general(gm1, gm2, r_i, c_prime)
    r_tap = 1 / (net.y_c3 * net.y_out / (net.y_c3 + net.y_out)).real
    av2 = gm2 * equations.parallel(r_l3, r_tap)
    w1 = sizes.m1 * inputs.finger_width_um
    w2 = sizes.m2 * inputs.finger_width_um
    stage1 = equations.taylor_constants(c_prime, fit.mu0cox, w1, inputs.length_um, vgs1 - fit.vth, vds1,
                                        fit.theta, fit.lam, av1)
    stage2 = equations.taylor_constants(-1.0, fit.mu0cox, w2, inputs.length_um, vgs2 - fit.vth, vds2,
                                        fit.theta, fit.lam, av2)
    a1 = equations.stage_iip3_amplitude_squared_series(c_prime, *stage1[1:])
    a2 = equations.stage_iip3_amplitude_squared_series(-1.0, *stage2[1:])
    eq47 = equations.dbm(equations.iip3_watts(equations.cascade_iip3_amplitude_squared(a1, a2, av1), inputs.source))

    return dict(
        s21_db=10 * math.log10(gain), nf_db=equations.nf_db(noise), nf_terms=terms,
        iip3_dbm=iip3_dbm(im3["M1"] + im3["M2"]), iip3_stages={name: iip3_dbm(value) for name, value in im3.items()},
        iip3_eq47_dbm=eq47, s11_db=20 * math.log10(max(abs((port - inputs.source) / (port + inputs.source)), 1e-6)),
        r_eq=r_eq, x_eq=x_eq, r_in=r_in, x_in=x_in, miller=miller, alpha_gd=cgd1 / cgs1, share=share,
        gm1=gm1, gm2=gm2, r_i=r_i, r_l3=r_l3, r_tap=r_tap, av1=av1, y_cg=net.y_cg, phasors=phasors)


def feed_resistance(inputs, corner):
    """Rb1 at the corner's rppd; its mirror end is taken as AC ground."""
    width, length = inputs.fixed_resistors["Rb1"]
    return corner.resistance(width, length)


def output_node(inputs, cm, omega):
    """Admittance at RFOUT: Cm, the wiring, Rout and the 50 ohm port behind its pad."""
    pad = inputs.pad_r + 1 / (1j * omega * inputs.pad_c)
    return 1 / inputs.source + 1 / pad + 1 / inputs.rout + 1j * omega * (cm + inputs.wiring["rfout"])


def load_admittance(inputs, c3, cm, omega):
    """Admittance that C3, Cm and the 50 ohm port with its pad and Rout present at D2."""
    return 1 / (1 / (1j * omega * c3) + 1 / output_node(inputs, cm, omega))


def tap(inputs, c3, cm, omega):
    admittance = load_admittance(inputs, c3, cm, omega)
    return 1 / admittance.real, admittance.imag


# BIAS

def mirror_gate(corner, reference_um, reference_width, diode_fingers, finger_um):
    """Gate voltage of a diode fed from VDD through an rppd of the given length."""
    resistance = corner.resistance(reference_width, reference_um)

    def gap(vgs):
        return (corner.vdd - vgs) / resistance - corner.current(diode_fingers * finger_um, vgs, vgs, finger_um)

    low, high = corner.surface.range
    return brentq(gap, max(low, 0.3), min(high, corner.vdd), xtol=1e-9)


def spiral_resistance(inputs, inductance):
    """Series resistance of models/spiral.lib, which it keeps at DC as well. The oxide term makes the
    one-port Q with the far end grounded equal to spiral_q."""
    omega = 2 * math.pi * inputs.frequency
    oxide = SPIRAL_OXIDE * inductance
    return omega * inductance * (1 - omega ** 2 * inductance * oxide) / inputs.spiral_q


def copy_current(corner, width_um, vgs, source_ohm, drain_ohm):
    """Drain current with the DC drops of the source and drain spirals."""
    def gap(current):
        return corner.current(width_um, vgs - current * source_ohm,
                              corner.vdd - current * (source_ohm + drain_ohm), vbs=-current * source_ohm) - current

    # the drain keeps at least the grid's least Vds
    highest = (corner.vdd - corner.surface.vds[0]) / max(source_ohm + drain_ohm, 1e-9)
    highest = min(highest, corner.current(width_um, vgs, corner.vdd) * 1.01 + 1e-9)
    if gap(highest) > 0:
        raise DesignError(f"no copy current of {width_um:g} um at Vgs = {vgs:.3f} V keeps the drain in the grid")
    return brentq(gap, 0.0, highest, xtol=1e-12)


def bias(inputs, sizes, corner, gates=None):
    """Branch and supply currents of a sizing at one corner, from the mirrors, or with the mirror
    gates held at the given voltages."""
    width = inputs.finger_width_um
    if gates is None:
        gates = (mirror_gate(corner, sizes.rref1_um, inputs.reference_width_um, sizes.m3, sizes.diode1_width_um),
                 mirror_gate(corner, sizes.rref2_um, inputs.reference_width_um, sizes.m4, sizes.diode2_width_um))
    gate1, gate2 = gates
    iref1 = (corner.vdd - gate1) / corner.resistance(inputs.reference_width_um, sizes.rref1_um)
    iref2 = (corner.vdd - gate2) / corner.resistance(inputs.reference_width_um, sizes.rref2_um)
    ls, l1, l2, l3 = (spiral_resistance(inputs, value) for value in (sizes.ls, sizes.l1, sizes.l2, sizes.l3))
    id1 = copy_current(corner, sizes.m1 * width, gate1, ls, l1)
    id2 = copy_current(corner, sizes.m2 * width, gate2, l2, l3)
    return dict(id1=id1, id2=id2, iref1=iref1, iref2=iref2, idd=id1 + id2 + iref1 + iref2,
                vgs1=gate1 - id1 * ls, vgs2=gate2 - id2 * l2)


def predict(inputs, sizes, corner, gates=None):
    point = bias(inputs, sizes, corner, gates)
    result = figures(inputs, sizes, corner, point["id1"], point["id2"], point["vgs1"], point["vgs2"])
    result.update(idd_ma=point["idd"] * 1e3, id1_ma=point["id1"] * 1e3, id2_ma=point["id2"] * 1e3)
    return result


# DESIGN ORDER

def fingers(corner, inputs, current, vod):
    """Finger count whose Eq. 38 current at this overdrive is the given current."""
    per_um = corner.model_current(1.0, corner.fit.vth + vod, corner.vdd)
    return max(1, int(round(current / per_um / inputs.finger_width_um)))


def input_impedances(inputs, sizes, corner, id1, id2, vgs1, vgs2):
    """R_eq + j X_eq of the source side and R_in + j X_in into the gate, as figures() takes them."""
    omega = 2 * math.pi * inputs.frequency
    vds1, vbs1, vds2, vbs2 = drain_voltages(inputs, sizes, corner, id1, id2)
    net = network(inputs, sizes, corner, (vgs1, vds1, vbs1, vgs2, vds2, vbs2), omega)
    return complex(net.r_eq, net.x_eq), net.gate_ohm + net.stage(gate=1.0)[0]


MATCH_TOLERANCE = 1e-4  # of the source resistance, on both residuals


def match(inputs, sizes, corner, id1, id2, vgs1, vgs2, ratio=1.0):
    """Lg and Ls from Eqs. 15 and 16 with the extended source transformation; ratio sets R_in to that
    share of R_eq (Section 5 (2): R_in below R_s raises the gain and lowers the NF)."""

    def residual(values):
        lg, ls = values * 1e-9
        source, load = input_impedances(inputs, replace(sizes, lg=lg, ls=ls), corner, id1, id2, vgs1, vgs2)
        return [(ratio * source.real - load.real) / inputs.source, (source.imag + load.imag) / inputs.source]

    best = None
    for start in ([sizes.lg * 1e9, sizes.ls * 1e9], [4.0, 0.5], [2.5, 1.0], [6.0, 0.3]):
        start = np.clip(start, [0.31, 0.051], [14.9, 4.9])
        solution = least_squares(residual, start, bounds=([0.3, 0.05], [15.0, 5.0]), xtol=1e-12, ftol=1e-12)
        if best is None or solution.cost < best.cost:
            best = solution
        if np.max(np.abs(solution.fun)) < MATCH_TOLERANCE:
            return solution.x[0] * 1e-9, solution.x[1] * 1e-9
    raise DesignError(f"no Lg and Ls of 0.3 to 15 nH and 0.05 to 5 nH match the input "
                      f"(residual {np.max(np.abs(best.fun)):.2g} of the source resistance)")


def interstage_capacitance(inputs, sizes, corner, vgs1, vgs2):
    """Capacitance of the node D1 and S2 (Cc taken as a short at 5.4 GHz), at nominal MIM."""
    w1 = sizes.m1 * inputs.finger_width_um
    w2 = sizes.m2 * inputs.finger_width_um
    cgd1 = w1 * corner.per_um(vgs1)["cgd"]
    cgs2 = w2 * corner.per_um(vgs2)["cgs"]
    return (cgd1 + w1 * corner.cjd_per_um + cgs2 + w2 * corner.cjs_per_um + sum(tank_trims(inputs, sizes))
            + inputs.wiring["d1"] + inputs.wiring["s2"] + SPIRAL_OXIDE * (sizes.l1 + sizes.l2))


def drain_capacitance(inputs, sizes, corner, vgs2):
    """Capacitance at D2 besides the tapped match."""
    w2 = sizes.m2 * inputs.finger_width_um
    return (w2 * (corner.per_um(vgs2)["cgd"] + corner.cjd_per_um) + inputs.wiring["drain2"]
            + SPIRAL_OXIDE * sizes.l3)


def interstage_tanks(inputs, sizes, corner, vgs1, vgs2):
    """L1 = L2 resonating the interstage node with device, MIM, spiral and wiring capacitance."""
    omega = 2 * math.pi * inputs.frequency
    inductance = 3e-9
    for _ in range(30):
        node = interstage_capacitance(inputs, replace(sizes, l1=inductance, l2=inductance), corner, vgs1, vgs2)
        inductance = 2 / (omega ** 2 * node)
    return inductance


TAPS = np.geomspace(20e-15, 2e-12, 40)  # Cm
TRIMS = (1.0, 0.95, 0.90, 0.85, 0.80)   # C1, C2 and C3 against their values at resonance


def load_tank(inputs, sizes, corner, l3, evaluate, vgs2, taps=TAPS):
    """C3 and Cm for L3: for each Cm of taps, C3 resonates the drain of M2, and the pair with the
    highest gain is kept. Returns None where no C3 resonates."""
    omega = 2 * math.pi * inputs.frequency
    drain = drain_capacitance(inputs, replace(sizes, l3=l3), corner, vgs2)
    best = None
    for cm in taps:
        def susceptance(c3):
            return tap(inputs, c3, cm, omega)[1] + omega * drain - 1 / (omega * l3)

        low, high = 5e-15, 3e-12
        if susceptance(low) * susceptance(high) > 0:
            continue
        c3 = brentq(susceptance, low, high, xtol=1e-18)
        gain = evaluate(replace(sizes, l3=l3, c3=c3, cm=cm))["s21_db"]
        if best is None or gain > best[2]:
            best = (c3, cm, gain)
    return best


class DesignError(Exception):
    pass


# SPECIFICATION
# The binding rows that the equations give, as (name, figure, sense). S12, K, mu and start-up have
# no equation here, and the benches alone judge them.
ROWS = (("s21", "s21_db", "min"), ("s11", "s11_db", "max"), ("nf", "nf_db", "max"), ("iip3", "iip3_dbm", "min"),
        ("idd", "idd_ma", "max"))
UNITS = dict(s21="dB", s11="dB", nf="dB", iip3="dBm", idd="mA")
UNJUDGED = "S12, K, mu and start-up have no equation here; the benches alone judge them"


@dataclass
class Margins:
    """Margins past each limit, no smaller than the comparison's bounds for that figure."""
    s21: float = 1.5
    s11: float = 3.0
    nf: float = 0.5
    iip3: float = 2.0
    idd: float = 0.5


@dataclass
class Row:
    corner: str
    value: float
    target: float   # the limit with its margin
    slack: float    # past the target, in units of the margin; negative where it is missed


@dataclass
class Candidate:
    value: float
    sizes: Sizes
    states: dict    # corner -> predicted figures
    rows: dict      # row name -> Row

    @property
    def meets(self):
        return all(row.slack >= 0 for row in self.rows.values())

    @property
    def least(self):
        return min(row.slack for row in self.rows.values())

    @property
    def gain(self):
        return self.rows["s21"].value


def judge(states, limits, margins):
    """The worst corner of each binding row, and its slack past the limit with its margin."""
    rows = {}
    for name, figure, sense in ROWS:
        pick = min if sense == "min" else max
        corner = pick(states, key=lambda key: states[key][figure])
        value = states[corner][figure]
        margin = getattr(margins, name)
        target = limits[name] + margin if sense == "min" else limits[name] - margin
        rows[name] = Row(corner, value, target, (value - target if sense == "min" else target - value) / margin)
    return rows


def choose(candidates):
    """Among the candidates that meet every row with its margin the one of highest worst-corner gain;
    where none meets, the one whose worst row lies least far past its margin."""
    meeting = [candidate for candidate in candidates if candidate.meets]
    if meeting:
        return max(meeting, key=lambda candidate: candidate.gain)
    return max(candidates, key=lambda candidate: candidate.least)


def misses(rows, limits):
    """Sentences for the rows that a sizing misses with their margins."""
    found = []
    for name, figure, sense in ROWS:
        row = rows[name]
        if row.slack < 0:
            relation = "under" if sense == "min" else "over"
            found.append(f"{name}: {row.value:.2f} {UNITS[name]} at {row.corner}, {relation} {row.target:g} "
                         f"{UNITS[name]} (the limit {limits[name]:g} {UNITS[name]} with its margin)")
    return found


def candidate_line(candidate, label):
    cells = [f"{candidate.rows[name].value:7.2f} {candidate.rows[name].corner:7s}" for name, _, _ in ROWS]
    met = " ".join(name for name, _, _ in ROWS if candidate.rows[name].slack >= 0) or "none"
    return f"  {label}  " + "  ".join(cells) + f"  {met}"


def table_head(label):
    return (f"  {label}  " + "  ".join(f"{name + ' (' + UNITS[name] + ')':15s}" for name, _, _ in ROWS)
            + "  rows met with margin")


def design(inputs, devices, limits, margins=None, report=print):
    """Size the LNA by the design order of Section 5; each choice is judged at every corner of devices
    against the binding rows of limits with margins. Returns the chosen Candidate."""
    margins = margins or Margins()
    corner = devices["tt"]
    width = inputs.finger_width_um
    vth = corner.fit.vth
    first_guess = Sizes(m1=40, m2=18, lg=4e-9, ls=0.45e-9, l1=3.4e-9, l2=3.4e-9, l3=6.0e-9, c3=125e-15, cm=125e-15,
                        m3=inputs.diode_fingers_1, m4=inputs.diode_fingers_2, diode1_width_um=width,
                        diode2_width_um=width)

    def settle(sizes, id1, id2, vgs1, vgs2, ratio, tap):
        """The tanks, the input match and C3 and Cm for the present L3, until they agree. The load of
        M2 moves the input through gds2, so the match is taken again after the load."""
        def evaluate(trial):
            return figures(inputs, trial, corner, id1, id2, vgs1, vgs2)

        for _ in range(3):
            inductance = interstage_tanks(inputs, sizes, corner, vgs1, vgs2)
            sizes = replace(sizes, l1=inductance, l2=inductance)
            lg, ls = match(inputs, sizes, corner, id1, id2, vgs1, vgs2, ratio)
            sizes = replace(sizes, lg=lg, ls=ls)
            caps = load_tank(inputs, sizes, corner, sizes.l3, evaluate, vgs2, TAPS if tap is None else (tap,))
            if caps is None:
                raise DesignError(f"no C3 resonates L3 = {sizes.l3 * 1e9:.2f} nH")
            sizes = replace(sizes, c3=caps[0], cm=caps[1])
        lg, ls = match(inputs, sizes, corner, id1, id2, vgs1, vgs2, ratio)
        return replace(sizes, lg=lg, ls=ls)

    def complete(value, total, split, vod1, vod2, ratio, l3, tap, trim):
        """A whole sizing for one choice: fingers from Eq. 38, tanks, match, load and mirrors."""
        id1, id2 = total * split, total * (1 - split)
        sizes = replace(first_guess, m1=fingers(corner, inputs, id1, vod1), m2=fingers(corner, inputs, id2, vod2),
                        l3=l3)
        vgs1, vgs2 = vth + vod1, vth + vod2
        id1 = corner.current(sizes.m1 * width, vgs1, corner.vdd)
        id2 = corner.current(sizes.m2 * width, vgs2, corner.vdd)
        sizes = settle(sizes, id1, id2, vgs1, vgs2, ratio, tap)
        if trim != 1.0:
            c1, c2 = tank_trims(inputs, sizes)
            sizes = replace(sizes, c1=c1 * trim, c2=c2 * trim, c3=sizes.c3 * trim)
        sizes = replace(sizes, rref1_um=reference_length(inputs, corner, id1, vgs1, sizes.m1, sizes.m3,
                                                         spiral_resistance(inputs, sizes.ls),
                                                         spiral_resistance(inputs, sizes.l1)),
                        rref2_um=reference_length(inputs, corner, id2, vgs2, sizes.m2, sizes.m4,
                                                  spiral_resistance(inputs, sizes.l2),
                                                  spiral_resistance(inputs, sizes.l3)))
        states = {name: predict(inputs, sizes, device) for name, device in devices.items()}
        return Candidate(value, sizes, states, judge(states, limits, margins))

    def step(title, label, values, build, show):
        report(title)
        report(table_head(label))
        candidates = []
        for value in values:
            try:
                candidate = build(value)
            except DesignError as error:
                report(f"  {show(value, None)}  left out: {error}")
                continue
            candidates.append(candidate)
            report(candidate_line(candidate, show(value, candidate)))
        if not candidates:
            raise DesignError(f"{title}: no candidate gives a whole sizing")
        chosen = choose(candidates)
        wording = ("meets every row with its margin, highest worst-corner gain" if chosen.meets
                   else "none meets every row with its margin; the least shortfall")
        report(f"  chosen: {show(chosen.value, chosen).strip()} ({wording})")
        return chosen

    report(f"margins: S21 {margins.s21:g} dB, S11 {margins.s11:g} dB, NF {margins.nf:g} dB, IIP3 {margins.iip3:g} dB, "
           f"supply current {margins.idd:g} mA, judged at {', '.join(devices)}; {UNJUDGED}")
    choice = dict(total=inputs.branch_budget, split=0.70, vod1=0.20, vod2=0.20, ratio=1.0, l3=first_guess.l3, tap=None,
                  trim=1.0)

    def sweep(number, title, key, values, label, show):
        chosen = step(f"step {number}: {title}", label, values,
                      lambda value: complete(value, **dict(choice, **{key: value})), show)
        choice[key] = chosen.value
        return chosen

    # The order runs twice: the first pass judges the current split and the overdrives with a first
    # guess of the match and the load, the second with the first pass's choices.
    for round_number in (1, 2):
        report(f"pass {round_number}")

        # 1. CURRENTS: I1 + I2 against the supply row, then the split at finite gm2
        sweep("1a", "I1 + I2 at tt", "total", np.round(np.arange(4.8, 5.81, 0.1), 2) * 1e-3, "I1+I2 (mA)",
              lambda value, _: f"{value * 1e3:10.2f}")
        sweep("1b", f"current split of I1 + I2 = {choice['total'] * 1e3:.2f} mA at tt", "split",
              np.round(np.arange(0.50, 0.86, 0.05), 2), "I1 (mA)",
              lambda value, _: f"{choice['total'] * value * 1e3:7.2f}")

        # 2. OVERDRIVE OF M1
        sweep("2", "overdrive of M1", "vod1", np.round(np.arange(0.10, 0.301, 0.02), 2), "Vod1 (V) fingers",
              lambda value, candidate: f"{value:8.2f} {candidate.sizes.m1 if candidate else '':>7}")

        # 3. OVERDRIVE OF M2
        sweep("3", "overdrive of M2", "vod2", np.round(np.arange(0.10, 0.301, 0.02), 2), "Vod2 (V) fingers",
              lambda value, candidate: f"{value:8.2f} {candidate.sizes.m2 if candidate else '':>7}")

        # 4 AND 5 (ONE STEP). LG AND LS, WITH R_IN AT OR BELOW R_EQ, AND THE INTERNAL TANKS
        sweep("4 and 5", "Lg and Ls for R_in = ratio x R_eq (Section 5 (2)), L1 = L2 resonating the interstage", "ratio",
              (1.0, 0.9, 0.8, 0.7, 0.6), "ratio", lambda value, _: f"{value:5.2f}")

        # 6. LOAD TANK AND OUTPUT MATCH (ours)
        choice["tap"] = None
        sweep("6a", "L3, with C3 and Cm for the highest gain", "l3", np.round(np.arange(3.0, 8.01, 0.25), 2) * 1e-9,
              "L3 (nH)", lambda value, _: f"{value * 1e9:7.2f}")
        sweep("6b", "Cm of the tapped match at that L3, C3 resonating the drain of M2", "tap", TAPS,
              "Cm (fF)", lambda value, _: f"{value * 1e15:7.1f}")

        # 6c. MIM TRIMS OF THE TANKS (ours)
        # The MIMs move 10% at the cap corners, and the slow, hot corner, which sets the worst gain,
        # lies lowest in frequency, so C1, C2 and C3 are scaled together below their resonance at tt.
        chosen = sweep("6c", "C1, C2 and C3 scaled together, L1, L2 and L3 kept", "trim", TRIMS, "trim",
                       lambda value, _: f"{value:5.2f}")

    # 7. MIRRORS
    sizes = chosen.sizes
    report(f"step 7: Rref1 = {sizes.rref1_um:.2f} um and Rref2 = {sizes.rref2_um:.2f} um of rppd "
           f"({inputs.reference_width_um:g} um wide) set I1 and I2 at tt")
    return chosen


def reference_length(inputs, corner, current, vgs, copy_fingers, diode_fingers, source_ohm=0.0, drain_ohm=0.0):
    """rppd length that makes the diode set the gate voltage at which the copy, with the DC drops
    of its spirals, carries the given current."""
    width = inputs.finger_width_um

    def gap(gate):
        return copy_current(corner, copy_fingers * width, gate, source_ohm, drain_ohm) - current

    low, high = corner.surface.range
    gate = brentq(gap, max(low, 0.35), min(high, corner.vdd - 0.05), xtol=1e-9)
    diode = corner.current(diode_fingers * width, gate, gate)
    resistance = (corner.vdd - gate) / diode
    end, slope = corner.rppd[inputs.reference_width_um]
    length = (resistance - end) / slope
    if length <= 0:
        raise DesignError(f"no rppd length gives {resistance:.0f} ohm")
    return length
