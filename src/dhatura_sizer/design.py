"""Design order of Section 5 of the method, and the prediction of a sizing at every corner.

The steps follow "Analytical Expression Based Design of a Low-Voltage FD-SOI CMOS Low-Noise
Amplifier" (IEICE Trans. Fundamentals, 2007), Section 5: current split, overdrive of M1, overdrive
of M2, Lg and Ls from the match, the internal tanks, and our own load-tank step for the gain into
50 ohm.
"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq, fsolve

from . import device, equations

# STATED INPUTS
# Values that are not sized by the method. The wiring capacitances are those of the extracted
# first layout (signoff extract), the MIM density is the kit's nominal, and the cap corners move
# every MIM by 10%.
MIM_DENSITY = 1.5e-3            # F/m2 (1.5 fF/um2)
MIM_CORNER = {"typ": 1.0, "bcs": 0.9, "wcs": 1.1}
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
    branch_budget: float = 5.30e-3      # I1 + I2 at tt, which puts the supply near 5.6 mA
    gain_target_db: float = 19.0        # s21 at tt: the limit of 16 dB plus the corner margin
    nf_target_db: float = 2.3           # at tt, referred to 290 K
    interstage_gain_db: float = 19.5    # gain that steps 2 and 3 ask of the first-guess load tank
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
        rfin=31.4e-15, gate=12.8e-15, interstage=13.2e-15 + 27.5e-15 + 8.0e-15, drain2=5.5e-15 + 3.6e-15,
        rfout=9.0e-15))
    correlation: complex = equations.CORRELATION
    delta: float = equations.DELTA
    kappa: float = equations.KAPPA

    @property
    def cin(self):
        side, count = self.fixed_capacitors["Cin"]
        return count * side ** 2 * 1e-12 * MIM_DENSITY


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


# DEVICE DATA

@dataclass
class CornerDevice:
    name: str
    temp: float
    vdd: float
    cap: str
    fit: device.Fit
    cgs_per_um: float
    cgd_per_um: float
    cjd_per_um: float
    cjs_per_um: float
    gamma_alpha: float
    alpha: float
    rppd: dict  # width -> (end ohm, ohm per um of length)

    def current(self, width_um, vgs, vds):
        drain, _ = device.model(self.fit, width_um)
        return float(drain(vgs, vds))

    def gm(self, width_um, vgs, vds):
        _, slope = device.model(self.fit, width_um)
        return float(slope(vgs, vds))

    def gds(self, width_um, vgs, vds):
        return self.current(width_um, vgs, vds) * self.fit.lam / (1 - self.fit.lam * vds)

    def resistance(self, width_um, length_um):
        end, slope = self.rppd[width_um]
        return end + slope * length_um


def corner_device(result):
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
    return CornerDevice(
        name=result["corner"], temp=result["temp"], vdd=result["vdd"], cap=result.get("cap", "typ"),
        fit=fit, cgs_per_um=op["cgs"] / width, cgd_per_um=op["cgd"] / width,
        cjd_per_um=point["cjd"] / width, cjs_per_um=point["cjs"] / width,
        gamma_alpha=op["gamma_alpha"], alpha=point["gm"] / result["gd0"], rppd=lines)


# SMALL-SIGNAL FIGURES

def figures(inputs, sizes, corner, id1, id2, vgs1, vgs2):
    """Gain, NF, IIP3 and input match of a sizing at one bias, by the method's equations."""
    omega = 2 * math.pi * inputs.frequency
    mim = MIM_CORNER[corner.cap]
    w1 = sizes.m1 * inputs.finger_width_um
    w2 = sizes.m2 * inputs.finger_width_um
    vds = corner.vdd
    gm1, gm2 = corner.gm(w1, vgs1, vds), corner.gm(w2, vgs2, vds)
    gds1 = corner.gds(w1, vgs1, vds)
    cgs1, cgd1 = corner.cgs_per_um * w1, corner.cgd_per_um * w1
    cgs2 = corner.cgs_per_um * w2
    q = inputs.spiral_q

    # TANKS
    r_l1 = equations.tank_resistance(sizes.l1, equations.spiral_series_resistance(sizes.l1, q, omega), omega)
    r_l2 = equations.tank_resistance(sizes.l2, equations.spiral_series_resistance(sizes.l2, q, omega), omega)
    r_l3 = equations.tank_resistance(sizes.l3, equations.spiral_series_resistance(sizes.l3, q, omega), omega)
    r_i = equations.interstage_resistance(r_l1, r_l2, gds1)
    node = interstage_capacitance(inputs, sizes, corner) + (inputs.c1 + inputs.c2) * (mim - 1)
    y_i = 1 / r_i + 1j * (omega * node - 1 / (omega * sizes.l1) - 1 / (omega * sizes.l2))
    transfer = equations.interstage_transfer(gm2, y_i)
    r_tap, b_tap = tap(inputs, sizes.c3 * mim, sizes.cm * mim, omega)
    b_out = b_tap + omega * drain_capacitance(inputs, sizes, corner) - 1 / (omega * sizes.l3)

    # INPUT
    miller = equations.miller_factor_detuned(gm1, gm2, y_i)
    alpha = equations.alpha_gd(cgd1, cgs1)
    r_nqs = 1 / (5 * gm1 / corner.alpha)  # 1 / (5 gd0), long-channel
    cgs1_eff, ls_eff, r_nqs_eff = equations.effective_input_with_cgd(cgs1, cgd1, sizes.ls, r_nqs, miller)
    omega_t1, omega_t2 = gm1 / cgs1, gm2 / cgs2
    lg_loss = equations.spiral_series_resistance(sizes.lg, q, omega)
    ls_loss = equations.spiral_series_resistance(sizes.ls, q, omega)
    r_eq, l_eq, source = equations.source_transformation_pad_first(
        inputs.source, inputs.pad_c, inputs.pad_r, sizes.lg, lg_loss, inputs.wiring["rfin"] + SPIRAL_OXIDE * sizes.lg,
        inputs.cin * mim, inputs.wiring["gate"], omega)
    r_in, x_in = equations.input_impedance_with_ls_loss(r_nqs_eff, omega_t1, ls_eff, cgs1_eff, omega, ls_loss)
    share = equations.available_power_ratio(inputs.source, r_eq, source)

    # GAIN
    reactance = omega * l_eq + x_in
    gain = (share * equations.transducer_gain_effective(r_eq, r_in, r_l3, gm1, cgs1_eff, omega, transfer, reactance)
            * equations.output_match_ratio_detuned(r_l3, 1 / r_tap, b_out))

    # NOISE
    gamma1 = corner.gamma_alpha * corner.alpha
    terms = equations.noise_terms(dict(
        r_eq=r_eq, r_in=r_in, r_nqs_eff=r_nqs_eff, omega=omega, omega_t1=omega_t1, omega_t2=omega_t2,
        gm1=gm1, gm2=gm2, r_i=r_i, r_l3=r_l3, miller=miller, alpha=alpha, cgs1_eff=cgs1_eff,
        factor=cgs1_eff / cgs1, transfer=transfer, reactance=reactance,
        gamma1=gamma1, alpha1=corner.alpha, delta1=inputs.delta, kappa1=inputs.kappa,
        gamma2=gamma1, alpha2=corner.alpha, delta2=inputs.delta, kappa2=inputs.kappa,
        correlation=inputs.correlation))
    terms = {name: value / share for name, value in terms.items()}
    terms["input losses"] = equations.input_loss_term(share, ls_loss, r_eq)
    terms = equations.refer_to_290(terms, corner.temp)
    noise = equations.noise_factor(terms)

    # IIP3
    fit = corner.fit
    c_prime = equations.c_prime_stage1_general(omega, cgs1_eff, r_eq, r_in, source)
    av1 = equations.stage1_voltage_gain_general(gm1, gm2, r_i, c_prime)
    av2 = gm2 * equations.parallel(r_l3, r_tap)
    stage1 = equations.taylor_constants(c_prime, fit.mu0cox, w1, inputs.length_um, vgs1 - fit.vth, vds,
                                        fit.theta, fit.lam, av1)
    stage2 = equations.taylor_constants(-1.0, fit.mu0cox, w2, inputs.length_um, vgs2 - fit.vth, vds,
                                        fit.theta, fit.lam, av2)
    a1 = equations.stage_iip3_amplitude_squared_series(c_prime, *stage1[1:])
    a2 = equations.stage_iip3_amplitude_squared_series(-1.0, *stage2[1:])
    iip3 = equations.iip3_watts(equations.cascade_iip3_amplitude_squared(a1, a2, av1), inputs.source)

    return dict(
        s21_db=10 * math.log10(gain), nf_db=equations.nf_db(noise), nf_terms=terms,
        iip3_dbm=equations.dbm(iip3), s11_db=20 * math.log10(max(equations.reflection(r_eq, omega * l_eq, r_in, x_in),
                                                                 1e-6)),
        r_eq=r_eq, x_eq=omega * l_eq, r_in=r_in, x_in=x_in, miller=miller, alpha_gd=alpha, share=share,
        gm1=gm1, gm2=gm2, r_i=r_i, r_l3=r_l3, r_tap=r_tap, av1=av1)


def load_admittance(inputs, c3, cm, omega):
    """Admittance that C3, Cm and the 50 ohm port with its pad and Rout present at D2."""
    pad = inputs.pad_r + 1 / (1j * omega * inputs.pad_c)
    load = 1 / inputs.source + 1 / pad + 1 / inputs.rout + 1j * omega * (cm + inputs.wiring["rfout"])
    return 1 / (1 / (1j * omega * c3) + 1 / load)


def tap(inputs, c3, cm, omega):
    admittance = load_admittance(inputs, c3, cm, omega)
    return 1 / admittance.real, admittance.imag


# BIAS

def mirror_gate(corner, reference_um, reference_width, diode_width_um):
    """Gate voltage of a diode fed from VDD through an rppd of the given length."""
    resistance = corner.resistance(reference_width, reference_um)

    def gap(vgs):
        return (corner.vdd - vgs) / resistance - corner.current(diode_width_um, vgs, vgs)

    return brentq(gap, corner.fit.vth + 1e-4, corner.vdd - 1e-4, xtol=1e-9)


def spiral_dc(inputs, inductance):
    """Series resistance of models/spiral.lib, which it keeps at DC as well."""
    omega = 2 * math.pi * inputs.frequency
    oxide = SPIRAL_OXIDE * inductance
    return omega * inductance * (1 - omega ** 2 * inductance * oxide) / inputs.spiral_q


def copy_current(corner, width_um, vgs, source_ohm, drain_ohm):
    """Drain current with the DC drops of the source and drain spirals, by fixed point."""
    current = corner.current(width_um, vgs, corner.vdd)
    for _ in range(50):
        updated = corner.current(width_um, vgs - current * source_ohm, corner.vdd - current * (source_ohm + drain_ohm))
        if abs(updated - current) < 1e-12:
            break
        current = 0.5 * (current + updated)
    return current


def bias(inputs, sizes, corner):
    """Branch and supply currents of a sizing at one corner, from the mirrors."""
    width = inputs.finger_width_um
    vgs1 = mirror_gate(corner, sizes.rref1_um, inputs.reference_width_um, sizes.m3 * sizes.diode1_width_um)
    vgs2 = mirror_gate(corner, sizes.rref2_um, inputs.reference_width_um, sizes.m4 * sizes.diode2_width_um)
    iref1 = (corner.vdd - vgs1) / corner.resistance(inputs.reference_width_um, sizes.rref1_um)
    iref2 = (corner.vdd - vgs2) / corner.resistance(inputs.reference_width_um, sizes.rref2_um)
    id1 = copy_current(corner, sizes.m1 * width, vgs1, spiral_dc(inputs, sizes.ls), spiral_dc(inputs, sizes.l1))
    id2 = copy_current(corner, sizes.m2 * width, vgs2, spiral_dc(inputs, sizes.l2), spiral_dc(inputs, sizes.l3))
    return dict(id1=id1, id2=id2, iref1=iref1, iref2=iref2, idd=id1 + id2 + iref1 + iref2,
                vgs1=vgs1 - id1 * spiral_dc(inputs, sizes.ls), vgs2=vgs2 - id2 * spiral_dc(inputs, sizes.l2))


def predict(inputs, sizes, corner):
    point = bias(inputs, sizes, corner)
    result = figures(inputs, sizes, corner, point["id1"], point["id2"], point["vgs1"], point["vgs2"])
    result.update(idd_ma=point["idd"] * 1e3, id1_ma=point["id1"] * 1e3, id2_ma=point["id2"] * 1e3)
    return result


# DESIGN ORDER

def fingers(corner, inputs, current, vod):
    """Finger count whose Eq. 38 current at this overdrive is the given current."""
    per_um = corner.current(1.0, corner.fit.vth + vod, corner.vdd)
    return max(1, int(round(current / per_um / inputs.finger_width_um)))


def match(inputs, sizes, corner, id1, id2, vgs1, vgs2):
    """Lg and Ls from Eqs. 15 and 16 with the extended source transformation."""
    omega = 2 * math.pi * inputs.frequency

    def residual(values):
        lg, ls = (max(value, 1e-12) * 1e-9 for value in values)
        state = figures(inputs, replace(sizes, lg=lg, ls=ls), corner, id1, id2, vgs1, vgs2)
        return [(state["r_eq"] - state["r_in"]) / inputs.source, (state["x_eq"] + state["x_in"]) / inputs.source]

    solution, info, status, message = fsolve(residual, [sizes.lg * 1e9, sizes.ls * 1e9], full_output=True)
    if status != 1 or min(solution) <= 0:
        raise DesignError(f"no input match found: {message.strip()}")
    return solution[0] * 1e-9, solution[1] * 1e-9


def interstage_capacitance(inputs, sizes, corner):
    """Capacitance of the node D1 and S2 (Cc is a short at 5.4 GHz), at nominal MIM."""
    w1 = sizes.m1 * inputs.finger_width_um
    w2 = sizes.m2 * inputs.finger_width_um
    return (w1 * (corner.cgd_per_um + corner.cjd_per_um) + w2 * (corner.cgs_per_um + corner.cjs_per_um)
            + inputs.c1 + inputs.c2 + inputs.wiring["interstage"] + SPIRAL_OXIDE * (sizes.l1 + sizes.l2))


def drain_capacitance(inputs, sizes, corner):
    """Capacitance at D2 besides the tapped match."""
    w2 = sizes.m2 * inputs.finger_width_um
    return w2 * (corner.cgd_per_um + corner.cjd_per_um) + inputs.wiring["drain2"] + SPIRAL_OXIDE * sizes.l3


def interstage_tanks(inputs, sizes, corner):
    """L1 = L2 resonating the interstage node with device, MIM, spiral and wiring capacitance."""
    omega = 2 * math.pi * inputs.frequency
    inductance = 3e-9
    for _ in range(30):
        node = interstage_capacitance(inputs, replace(sizes, l1=inductance, l2=inductance), corner)
        inductance = 2 / (omega ** 2 * node)
    return inductance


def load_tank(inputs, sizes, corner, l3, evaluate):
    """C3 and Cm for L3: for each Cm of a range, C3 resonates the drain of M2, and the pair with the
    highest gain is kept. Returns None where no C3 resonates."""
    omega = 2 * math.pi * inputs.frequency
    drain = drain_capacitance(inputs, replace(sizes, l3=l3), corner)
    best = None
    for cm in np.geomspace(20e-15, 2e-12, 40):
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


# CHOICES
# rows are (value, sizes, figures) of one sweep

def highest_gain(rows):
    return max(rows, key=lambda row: row[2]["s21_db"])


def fallback(rows, nf_target):
    """Of the values whose NF meets the target the one of highest gain, else the one of least NF."""
    quiet = [row for row in rows if row[2]["nf_db"] <= nf_target]
    return highest_gain(quiet) if quiet else min(rows, key=lambda row: row[2]["nf_db"])


def lowest_meeting(rows, nf_target, gain_target=-math.inf):
    """The lowest value whose NF and gain meet their targets, else the fallback."""
    meeting = [row for row in rows if row[2]["nf_db"] <= nf_target and row[2]["s21_db"] >= gain_target]
    return (min(meeting, key=lambda row: row[0]) if meeting else fallback(rows, nf_target)), bool(meeting)


def highest_meeting(rows, nf_target, gain_target=-math.inf):
    """The highest value whose NF and gain meet their targets, else the fallback."""
    meeting = [row for row in rows if row[2]["nf_db"] <= nf_target and row[2]["s21_db"] >= gain_target]
    return (max(meeting, key=lambda row: row[0]) if meeting else fallback(rows, nf_target)), bool(meeting)


def design(inputs, corner, report=print):
    """Size the LNA at one corner (tt) by the design order; returns Sizes and the chosen bias."""
    width = inputs.finger_width_um
    sizes = Sizes(m1=40, m2=18, lg=4e-9, ls=0.45e-9, l1=3.4e-9, l2=3.4e-9, l3=5.5e-9, c3=125e-15, cm=125e-15,
                  m3=inputs.diode_fingers_1, m4=inputs.diode_fingers_2, diode1_width_um=width, diode2_width_um=width)
    vth = corner.fit.vth

    def settle(sizes, id1, id2, vod1, vod2):
        for _ in range(3):
            inductance = interstage_tanks(inputs, sizes, corner)
            sizes = replace(sizes, l1=inductance, l2=inductance)
            lg, ls = match(inputs, sizes, corner, id1, id2, vth + vod1, vth + vod2)
            sizes = replace(sizes, lg=lg, ls=ls)
        return sizes

    def evaluate(sizes, id1, id2, vod1, vod2):
        sizes = replace(sizes, m1=fingers(corner, inputs, id1, vod1), m2=fingers(corner, inputs, id2, vod2))
        vgs1 = vth + vod1
        vgs2 = vth + vod2
        id1 = corner.current(sizes.m1 * width, vgs1, corner.vdd)
        id2 = corner.current(sizes.m2 * width, vgs2, corner.vdd)
        sizes = settle(sizes, id1, id2, vod1, vod2)
        return sizes, figures(inputs, sizes, corner, id1, id2, vgs1, vgs2)

    # 1. CURRENT SPLIT, at finite gm2
    vod1, vod2 = 0.20, 0.20
    report("step 1: current split at Vod1 = Vod2 = 0.20 V, I1 + I2 = "
           f"{inputs.branch_budget * 1e3:.2f} mA")
    report("  I1 (mA)  I2 (mA)  gain (dB)  NF (dB)")
    rows = []
    for share in np.arange(0.50, 0.86, 0.05):
        id1, id2 = inputs.branch_budget * share, inputs.branch_budget * (1 - share)
        trial, state = evaluate(sizes, id1, id2, vod1, vod2)
        report(f"  {id1 * 1e3:7.2f}  {id2 * 1e3:7.2f}  {state['s21_db']:9.2f}  {state['nf_db']:7.2f}")
        rows.append((id1, trial, state))
    id1 = highest_gain(rows)[0]
    id2 = inputs.branch_budget - id1
    report(f"  chosen: I1 = {id1 * 1e3:.2f} mA, I2 = {id2 * 1e3:.2f} mA (highest gain)")

    def overdrive_step(number, device_name, current, sweep_first, pick, wording):
        report(f"step {number}: overdrive of {device_name} at I{number - 1} = {current * 1e3:.2f} mA")
        report(f"  Vod{number - 1} (V)  fingers  NF (dB)  IIP3 (dBm)  gain (dB)")
        rows = []
        for vod in np.arange(0.10, 0.301, 0.02):
            trial, state = evaluate(sizes, id1, id2, *((vod, vod2) if sweep_first else (vod1, vod)))
            rows.append((vod, trial, state))
            count = trial.m1 if sweep_first else trial.m2
            report(f"  {vod:8.2f}  {count:7d}  {state['nf_db']:7.2f}  {state['iip3_dbm']:10.2f}  {state['s21_db']:9.2f}")
        chosen, meeting = pick(rows, inputs.nf_target_db, inputs.interstage_gain_db)
        reason = wording if meeting else "highest gain within the NF target; none meets"
        report(f"  chosen: Vod{number - 1} = {chosen[0]:.2f} V ({reason} NF {inputs.nf_target_db:g} dB and "
               f"{inputs.interstage_gain_db:g} dB of gain with the first-guess load)")
        return chosen[0]

    # 2. OVERDRIVE OF M1, the lowest that meets for linearity
    vod1 = overdrive_step(2, "M1", id1, True, lowest_meeting, "lowest that meets")

    # 3. OVERDRIVE OF M2, the highest that meets
    vod2 = overdrive_step(3, "M2", id2, False, highest_meeting, "highest that meets")

    # 4 AND 5. LG, LS AND THE INTERNAL TANKS
    sizes, state = evaluate(sizes, id1, id2, vod1, vod2)
    report(f"step 4: Lg = {sizes.lg * 1e9:.3f} nH and Ls = {sizes.ls * 1e9:.3f} nH match R_eq = "
           f"{state['r_eq']:.1f} ohm to R_in = {state['r_in']:.1f} ohm")
    report(f"step 5: L1 = L2 = {sizes.l1 * 1e9:.3f} nH resonate the interstage node")

    # 6. LOAD TANK AND OUTPUT MATCH (ours)
    vgs1, vgs2 = vth + vod1, vth + vod2
    id1 = corner.current(sizes.m1 * width, vgs1, corner.vdd)
    id2 = corner.current(sizes.m2 * width, vgs2, corner.vdd)
    report(f"step 6: L3 and the tapped match for {inputs.gain_target_db:g} dB")
    report("  L3 (nH)  C3 (fF)  Cm (fF)  gain (dB)")
    chosen = None
    last = None
    for l3 in np.arange(2.0, 8.01, 0.25) * 1e-9:
        caps = load_tank(inputs, sizes, corner, l3, lambda trial: figures(inputs, trial, corner, id1, id2, vgs1, vgs2))
        if caps is None:
            continue
        trial = replace(sizes, l3=l3, c3=caps[0], cm=caps[1])
        report(f"  {l3 * 1e9:7.2f}  {caps[0] * 1e15:7.1f}  {caps[1] * 1e15:7.1f}  {caps[2]:9.2f}")
        if chosen is None and caps[2] >= inputs.gain_target_db:
            chosen = trial
        if last is None or caps[2] > last[1]:
            last = (trial, caps[2])
    if chosen is None:
        chosen = last[0]
        report("  no L3 reaches the target; the one of highest gain is kept")
    sizes = chosen
    report(f"  chosen: L3 = {sizes.l3 * 1e9:.2f} nH, C3 = {sizes.c3 * 1e15:.1f} fF, Cm = {sizes.cm * 1e15:.1f} fF")

    # 7. MIRRORS
    sizes = replace(sizes,
                    rref1_um=reference_length(inputs, corner, id1, vgs1, sizes.m1, sizes.m3,
                                              spiral_dc(inputs, sizes.ls), spiral_dc(inputs, sizes.l1)),
                    rref2_um=reference_length(inputs, corner, id2, vgs2, sizes.m2, sizes.m4,
                                              spiral_dc(inputs, sizes.l2), spiral_dc(inputs, sizes.l3)))
    report(f"step 7: Rref1 = {sizes.rref1_um:.2f} um and Rref2 = {sizes.rref2_um:.2f} um of rppd "
           f"({inputs.reference_width_um:g} um wide) set I1 and I2")
    return sizes, dict(id1=id1, id2=id2, vod1=vod1, vod2=vod2)


def reference_length(inputs, corner, current, vgs, copy_fingers, diode_fingers, source_ohm=0.0, drain_ohm=0.0):
    """rppd length that makes the diode set the gate voltage at which the copy, with the DC drops
    of its spirals, carries the given current."""
    width = inputs.finger_width_um

    def gap(gate):
        return copy_current(corner, copy_fingers * width, gate, source_ohm, drain_ohm) - current

    gate = brentq(gap, corner.fit.vth + 1e-3, corner.vdd - 0.05, xtol=1e-9)
    diode = corner.current(diode_fingers * width, gate, gate)
    resistance = (corner.vdd - gate) / diode
    end, slope = corner.rppd[inputs.reference_width_um]
    length = (resistance - end) / slope
    if length <= 0:
        raise DesignError(f"no rppd length gives {resistance:.0f} ohm")
    return length
