"""Expressions of the two-stage LNA.

Equation numbers are those of "Analytical Expression Based Design of a Low-Voltage FD-SOI CMOS
Low-Noise Amplifier" (IEICE Trans. Fundamentals, 2007), Sections 3 and 4 and the Appendix. Our own
corrections are separate functions marked "ours"; each reduces to the paper's expression when its
extra term is zero.
"""

import cmath
import math

BOLTZMANN = 1.380649e-23
T0 = 290.0
CORRELATION = 0.395j  # c of Eq. 26, long-channel value of Section 4.2
DELTA = 4.0 / 3.0     # delta of Eq. 23, long-channel value
KAPPA = 5.0           # kappa of Eq. 23, long-channel value


def parallel(*values):
    return 1.0 / sum(1.0 / value for value in values)


# SECTION 3: SOURCE TRANSFORMATION AND INPUT

def source_transformation(rs, lg, cp, omega):
    """Eqs. 2 to 4: R_eq, L_eq and v_s,eq / v_s with Cp on the gate side of Lg."""
    denominator = omega ** 2 * cp ** 2 * rs ** 2 + (1 - omega ** 2 * cp * lg) ** 2
    r_eq = rs / denominator
    l_eq = (lg - cp * (omega ** 2 * lg ** 2 + rs ** 2)) / denominator
    source = 1 / (1 - omega ** 2 * cp * lg + 1j * omega * cp * rs)
    return r_eq, l_eq, source


def source_transformation_pad_first(rs, pad_c, pad_r, lg, lg_loss, c_after_lg, cin, c_gate, omega):
    """Ours (R5, R7): the source seen from the gate with the pad before Lg.

    The source Rs is shunted by the pad (pad_c in series with pad_r), then comes Lg with its series
    loss, a shunt c_after_lg, the DC block cin in series and a shunt c_gate at the gate. Returns
    R_eq, L_eq (from the reactance at omega) and v_s,eq / v_s. With no pad, no loss, cin infinite
    (0 here), c_after_lg = 0 and c_gate = Cp it is Eqs. 2 to 4.
    """
    impedance, source = complex(rs), 1.0 + 0j
    if pad_c > 0:
        pad = pad_r + 1 / (1j * omega * pad_c)
        source *= pad / (impedance + pad)
        impedance = impedance * pad / (impedance + pad)
    impedance += lg_loss + 1j * omega * lg
    for shunt, series in ((c_after_lg, 0.0), (0.0, cin), (c_gate, 0.0)):
        if series > 0:
            impedance += 1 / (1j * omega * series)
        if shunt > 0:
            admittance = 1j * omega * shunt
            source *= 1 / (1 + impedance * admittance)
            impedance = impedance / (1 + impedance * admittance)
    return impedance.real, impedance.imag / omega, source


def available_power_ratio(rs, r_eq, source):
    """Ours (R5): the share of the source's available power that reaches the gate plane."""
    return abs(source) ** 2 * rs / r_eq


def miller_factor(gm1, gm2, r_i):
    """Eq. 8."""
    return gm1 * r_i / (1 + gm2 * r_i)


def alpha_gd(cgd, cgs):
    """Eq. 9."""
    return cgd / cgs


def effective_input(cgs1, ls, r_nqs, miller, alpha):
    """Eqs. 5 to 7: Cgs1,eff, Ls,eff and r_nqs,eff."""
    factor = 1 + miller * alpha
    return cgs1 * factor, ls / factor, r_nqs / factor


def effective_input_with_cgd(cgs1, cgd1, ls, r_nqs, miller):
    """Ours (R3): Eqs. 5 to 7 with the whole Miller capacitance, Cgs + (1 + M) Cgd.

    Eq. 5 counts M Cgd; the gate-drain capacitance itself adds Cgd once more. With cgd1 = 0 it is
    Eqs. 5 to 7 at alpha_gd = 0, and the Cgd term alone is what it adds to Eq. 5.
    """
    alpha = cgd1 / cgs1
    factor = 1 + miller * alpha + alpha
    return cgs1 * factor, ls / factor, r_nqs / factor


def tank_resistance(inductance, series_resistance, omega):
    """Eq. 10."""
    return omega ** 2 * inductance ** 2 / series_resistance


def spiral_series_resistance(inductance, quality, omega):
    return omega * inductance / quality


def input_impedance(r_nqs_eff, omega_t1, ls_eff, cgs1_eff, omega):
    """Eqs. 11 and 12."""
    return r_nqs_eff + omega_t1 * ls_eff, omega * ls_eff - 1 / (omega * cgs1_eff)


def input_impedance_with_ls_loss(r_nqs_eff, omega_t1, ls_eff, cgs1_eff, omega, ls_loss):
    """Ours (R5): Eqs. 11 and 12 with the series loss of Ls in the source of M1."""
    r_in, x_in = input_impedance(r_nqs_eff, omega_t1, ls_eff, cgs1_eff, omega)
    return r_in + ls_loss, x_in


def input_impedance_at_plane1(r_in, x_in, lg, cp, omega):
    """Eq. 13."""
    numerator = r_in * (1 - omega ** 2 * lg * cp) + 1j * (omega * lg + x_in - omega ** 2 * lg * cp * x_in)
    return numerator / (1 - omega * cp * x_in + 1j * omega * cp * r_in)


def match_error(r_eq, l_eq, r_in, x_in, omega):
    """Eqs. 15 and 16 as residuals."""
    return r_eq - r_in, omega * l_eq + x_in


def reflection(r_eq, x_eq, r_in, x_in):
    """|S11| at the gate plane for a lossless input network: the power wave reflected by the input."""
    source = complex(r_eq, x_eq)
    load = complex(r_in, x_in)
    return abs((load - source.conjugate()) / (load + source))


# SECTION 4.1: GAIN

def transducer_gain(r_eq, r_in, r_l3, omega_t1, omega, r_i, gm2):
    """Eq. 20 as printed."""
    return (4 * r_eq * r_l3 / (r_eq + r_in) ** 2 * (omega_t1 / omega) ** 2
            * (r_i / (r_i + 1 / gm2)) ** 2)


def transducer_gain_miller(r_eq, r_in, r_l3, omega_t1, omega, r_i, gm2, miller, alpha):
    """Ours (R3): the transfer of Eq. 24, which divides Eq. 20 by (1 + alpha_gd M)^2."""
    return transducer_gain(r_eq, r_in, r_l3, omega_t1, omega, r_i, gm2) / (1 + alpha * miller) ** 2


def interstage_transfer(gm2, y_i):
    """Ours (R3): |i_s2 / i_d1| with the interstage admittance y_i; for a real y_i = 1 / R_I it is the
    factor R_I / (R_I + 1 / gm2) of Eq. 20."""
    return abs(gm2 / (gm2 + y_i))


def miller_factor_detuned(gm1, gm2, y_i):
    """Ours (R3): Eq. 8 with a complex interstage admittance; for y_i = 1 / R_I it is Eq. 8."""
    return gm1 / abs(gm2 + y_i)


def transducer_gain_effective(r_eq, r_in, r_l3, gm1, cgs1_eff, omega, transfer, reactance=0.0):
    """Ours (R3): the gain from the transfer of Eq. 24 written with Cgs1,eff, and the reactance
    left in the input loop. With cgs1_eff = (1 + alpha_gd M) Cgs1, a real interstage and no
    reactance it is transducer_gain_miller."""
    loop = (r_eq + r_in) ** 2 + reactance ** 2
    return 4 * r_eq * r_l3 / loop * (gm1 / (omega * cgs1_eff)) ** 2 * transfer ** 2


def output_match_ratio_detuned(r_l3, g_tap, b_total):
    """Ours (R4): output_match_ratio with the susceptance left at the drain of M2; at b_total = 0
    and g_tap = 1 / r_tap it is output_match_ratio."""
    total = complex(1 / r_l3 + g_tap, b_total)
    return g_tap / (abs(total) ** 2 * r_l3)


def interstage_resistance(r_l1, r_l2, gds1):
    """Ours (R3): R_I of Eq. 8 with the output conductance of M1 beside the two tanks."""
    return parallel(r_l1, r_l2, 1 / gds1) if gds1 > 0 else parallel(r_l1, r_l2)


def output_match_ratio(r_l3, r_tap):
    """Ours (R4): the share of the tank power of Eq. 17 that a tapped match delivers to its load.

    The match presents r_tap in parallel with the tank loss r_l3; at r_tap = r_l3 it is 1/4.
    """
    return r_l3 * r_tap / (r_l3 + r_tap) ** 2


# SECTION 4.2: NOISE FIGURE

def chi1(alpha1, gamma1, delta1, kappa1, r_eq, r_nqs_eff, cgs1_eff, miller, alpha, omega, correlation=CORRELATION):
    """Eq. 26."""
    factor = 1 + alpha * miller
    ratio = delta1 / (kappa1 * gamma1)
    return (1 - 2 * abs(correlation) * alpha1 * r_eq / (factor * (r_eq + r_nqs_eff)) * math.sqrt(ratio)
            + ratio * alpha1 ** 2 * (r_eq ** 2 + 1 / (omega ** 2 * cgs1_eff ** 2))
            / (factor ** 2 * (r_eq + r_nqs_eff) ** 2))


def chi2(gm2, r_i, omega, omega_t2, alpha2, gamma2, delta2, kappa2):
    """Eq. 29."""
    return (1 / (1 + gm2 * r_i) ** 2
            + (omega / omega_t2) ** 2 * alpha2 ** 2 * delta2 / (kappa2 * gamma2) / (1 + 1 / (gm2 * r_i)) ** 2)


def noise_terms(p):
    """The terms of Eq. 32, each the noise of one source over that of R_eq, at one temperature.

    p holds r_eq, r_in, r_nqs_eff, omega, omega_t1, omega_t2, gm1, gm2, r_i, r_l3, miller, alpha,
    cgs1_eff and gamma, alpha, delta, kappa of both devices (gamma1, alpha1, ...).
    """
    omega = p["omega"]
    factor = p.get("factor", 1 + p["alpha"] * p["miller"])  # ours: Cgs1,eff / Cgs1 when given
    x1 = chi1(p["alpha1"], p["gamma1"], p["delta1"], p["kappa1"], p["r_eq"], p["r_nqs_eff"], p["cgs1_eff"],
              (factor - 1) / p["alpha"] if p["alpha"] else 0.0, p["alpha"], omega, p.get("correlation", CORRELATION))
    split = p.get("transfer", 1 / (1 + 1 / (p["gm2"] * p["r_i"])))  # ours: |i_s2 / i_d1| when given
    # Ours: the reactance left in the input loop (X_eq + X_in), zero at the match of Eq. 16.
    reactance = p.get("reactance", 0.0)
    loop = (p["r_eq"] + p["r_in"]) ** 2 + reactance ** 2
    drain_path = (p["r_eq"] + p["r_nqs_eff"]) ** 2 + reactance ** 2
    x2 = chi2(p["gm2"], p["r_i"], omega, p["omega_t2"], p["alpha2"], p["gamma2"], p["delta2"], p["kappa2"])
    common = (omega / p["omega_t1"]) ** 2 * factor ** 2 * loop / split ** 2 / p["r_eq"]
    return {
        "M1": p["gamma1"] * x1 * (omega / p["omega_t1"]) ** 2 * p["gm1"] * factor ** 2
        * drain_path / (p["alpha1"] * p["r_eq"]),
        "M2": common * p["gamma2"] * x2 * p["gm2"] / p["alpha2"],
        "interstage tanks": common * split ** 2 / p["r_i"],
        "load tank": common / p["r_l3"],
    }


def noise_factor(terms):
    """Eq. 32."""
    return 1 + sum(terms.values())


def input_loss_term(share, ls_loss, r_eq):
    """Ours (R5): noise of the losses between the source and the gate, and of Ls, over the source's.

    share is the available power ratio of the input network. Referred to the source's own noise, the
    network adds (1 - share) / share, and the series loss of Ls adds ls_loss / (share r_eq).
    """
    return (1 - share) / share + ls_loss / (share * r_eq)


def refer_to_290(terms, temp_c):
    """Ours (R2): every term but the source's scaled by T / 290 K."""
    scale = (temp_c + 273.15) / T0
    return {name: value * scale for name, value in terms.items()}


def nf_db(factor):
    return 10 * math.log10(factor)


# SECTION 4.3: IIP3

def c_prime_stage1(omega, cgs1_eff, r_eq, r_in, cp, lg, rs):
    """Eq. 40."""
    return (1 / (1j * omega * cgs1_eff * (r_eq + r_in))
            / (1 - omega ** 2 * lg * cp + 1j * omega * cp * rs))


def c_prime_stage1_general(omega, cgs1_eff, r_eq, r_in, source):
    """Ours (R7): Eq. 40 with v_s,eq / v_s of the extended source transformation."""
    return source / (1j * omega * cgs1_eff * (r_eq + r_in))


def taylor_constants(c_prime, mu0cox, width, length, vod, vds, theta, lam, gain):
    """Eqs. 42 to 46 for one stage; gain is A_vi."""
    c0 = 0.5 * mu0cox * width / length
    c1 = vod
    c2 = (1 + theta * vod) * (1 - lam * vds)
    c3 = (1 + theta * vod) * lam * gain + c_prime * (1 - lam * vds) * theta
    c4 = theta * lam * gain
    return c0, c1, c2, c3, c4


def stage_iip3_amplitude_squared(c_prime, c1, c2, c3, c4):
    """Eq. 47, A_i,IIP3^2 in V^2."""
    first = -c_prime * c2 + c1 * c3
    return 4 / 3 * abs(c1 * c2 ** 2 * (c1 * c3 - 2 * c_prime * c2)
                       / (first * (first * c3 - 2 * c_prime * c1 * c2 * c4)))


def stage_iip3_amplitude_squared_series(c_prime, c1, c2, c3, c4):
    """Ours: A_i,IIP3^2 from the Taylor coefficients a1 and a3 of Eq. 39 itself.

    The series of Eq. 39 carries c'^2 c4 in the last factor of the denominator where Eq. 47 as
    printed has c' c4; with c4 = 0 the two are the same.
    """
    first = c1 * c3 - c_prime * c2
    a1_over_a3 = -(c1 * c2 ** 2 * (c1 * c3 - 2 * c_prime * c2)
                   / (first * (2 * c1 * c2 * c4 * c_prime ** 2 - c1 * c3 ** 2 + c2 * c3 * c_prime)))
    return 4 / 3 * abs(a1_over_a3)


def cascade_iip3_amplitude_squared(a1_squared, a2_squared, av1):
    """Eq. 36."""
    return 1 / (1 / a1_squared + abs(av1) ** 2 / a2_squared)


def iip3_watts(a_squared, rs):
    """Eq. 35."""
    return a_squared / (8 * rs)


def stage1_voltage_gain(gm1, gm2, r_i, omega, cgs1_eff, r_eq, r_in, cp, lg, rs):
    """Eq. 37."""
    return abs(gm1 * parallel(1 / gm2, r_i)
               / (1j * omega * cgs1_eff * (r_eq + r_in) * (1 - omega ** 2 * cp * lg + 1j * omega * cp * rs)))


def stage1_voltage_gain_general(gm1, gm2, r_i, c_prime):
    """Ours (R7): Eq. 37 written with c' of the extended source transformation."""
    return abs(gm1 * parallel(1 / gm2, r_i) * c_prime)


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def phase(value):
    return cmath.phase(value)
