"""Expressions of the two-stage LNA.

Equation numbers are those of "Analytical Expression Based Design of a Low-Voltage FD-SOI CMOS
Low-Noise Amplifier" (IEICE Trans. Fundamentals, 2007), Sections 3 and 4 and the Appendix. Our own
corrections are separate functions marked "ours"; each reduces to the paper's expression when its
extra term is zero.
"""

import math

import numpy as np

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


def source_transformation_pad_first(rs, pad_c, pad_r, lg, lg_loss, c_after_lg, cin, c_gate, omega, g_gate=0.0):
    """Ours (R5, R7): the source seen from the gate with the pad before Lg.

    The source Rs is shunted by the pad (pad_c in series with pad_r), then comes Lg with its series
    loss, a shunt c_after_lg, the DC block cin in series and a shunt c_gate at the gate, beside the
    conductance g_gate of the gate feed. Returns R_eq, L_eq (from the reactance at omega) and
    v_s,eq / v_s. With no pad, no loss, cin infinite (0 here), c_after_lg = 0, no feed and
    c_gate = Cp it is Eqs. 2 to 4.
    """
    impedance, source = complex(rs), 1.0 + 0j
    if pad_c > 0:
        pad = pad_r + 1 / (1j * omega * pad_c)
        source *= pad / (impedance + pad)
        impedance = impedance * pad / (impedance + pad)
    impedance += lg_loss + 1j * omega * lg
    for shunt, series in ((1j * omega * c_after_lg, 0.0), (0.0, cin), (1j * omega * c_gate + g_gate, 0.0)):
        if series > 0:
            impedance += 1 / (1j * omega * series)
        if shunt != 0:
            source *= 1 / (1 + impedance * shunt)
            impedance = impedance / (1 + impedance * shunt)
    return impedance.real, impedance.imag / omega, source


def port_impedance(pad_c, pad_r, lg, lg_loss, c_after_lg, cin, c_gate, omega, z_gate, g_gate=0.0):
    """Ours (R7): the impedance at the input port of the network of source_transformation_pad_first,
    loaded at the gate by z_gate. With no pad, no loss, no feed, cin infinite (0 here) and
    c_after_lg = 0 it is R'_in of Eq. 13 with Cp = c_gate."""
    admittance = 1 / z_gate + 1j * omega * c_gate + g_gate
    impedance = 1 / admittance
    if cin > 0:
        impedance += 1 / (1j * omega * cin)
    impedance = 1 / (1 / impedance + 1j * omega * c_after_lg)
    impedance += lg_loss + 1j * omega * lg
    if pad_c > 0:
        impedance = 1 / (1 / impedance + 1 / (pad_r + 1 / (1j * omega * pad_c)))
    return impedance


def available_power_ratio(rs, r_eq, source):
    """Ours (R5): the share of the source's available power that reaches the gate plane."""
    return abs(source) ** 2 * rs / r_eq


def miller_factor(gm1, gm2, r_i):
    """Eq. 8."""
    return gm1 * r_i / (1 + gm2 * r_i)


def alpha_gd(cgd, cgs):
    """Eq. 9."""
    return cgd / cgs


def tank_resistance(inductance, series_resistance, omega):
    """Eq. 10."""
    return omega ** 2 * inductance ** 2 / series_resistance


def spiral_series_resistance(inductance, quality, omega):
    return omega * inductance / quality


def input_impedance(r_nqs_eff, omega_t1, ls_eff, cgs1_eff, omega):
    """Eqs. 11 and 12."""
    return r_nqs_eff + omega_t1 * ls_eff, omega * ls_eff - 1 / (omega * cgs1_eff)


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


def transducer_gain_effective(r_eq, r_in, r_l3, gm1, cgs1_eff, omega, transfer, reactance=0.0):
    """Ours (R3): the gain from the transfer of Eq. 24 written with Cgs1,eff, and the reactance
    left in the input loop. With cgs1_eff = (1 + alpha_gd M) Cgs1, a real interstage and no
    reactance it is transducer_gain_miller."""
    loop = (r_eq + r_in) ** 2 + reactance ** 2
    return 4 * r_eq * r_l3 / loop * (gm1 / (omega * cgs1_eff)) ** 2 * transfer ** 2


def output_match_share(y_load, y_c3, y_port, r_port, r_l3):
    """Ours (R4): |v_port / i_d2|^2 / (r_port R_L3), the power that the port receives through C3 over
    that of Eq. 17, where y_load is all that D2 sees and y_port all that the port node sees. For a
    lossless tap at resonance it is output_match_ratio."""
    return abs(y_c3 / ((y_c3 + y_port) * y_load)) ** 2 / (r_port * r_l3)


def output_match_ratio(r_l3, r_tap):
    """Ours (R4): the share of the tank power of Eq. 17 that a tapped match delivers to its load.

    The match presents r_tap in parallel with the tank loss r_l3; at r_tap = r_l3 it is 1/4.
    """
    return r_l3 * r_tap / (r_l3 + r_tap) ** 2


# OURS: BULK DEVICE, GATE RESISTANCE AND COUPLING
# The paper's FD-SOI device has no body effect, and Figs. 4 to 6 leave out gds, the gate resistance
# and the coupling capacitor Cc. On sg13_lv_nmos at L = 0.13 um gm / gds is near 28 and gmb / gm
# near 0.12, so the common-gate stage loads the interstage far less than gm2, and the Miller
# current of Cgd depends on the source voltage that Ls sets. These functions keep those terms.

def input_stage_voltages(y_gs, y_gd, gm, gmb, gds, y_source, y_drain, y_gate=0.0, gate=0.0, source=0.0, drain=0.0):
    """Ours: node voltages (gate, source, drain) of the input stage of Fig. 4 with Cgd from gate to
    drain, the body transconductance, gds, the admittance y_source of the source branch and y_drain of
    the interstage, for currents injected into the three nodes. y_gate is any admittance from the
    gate to ground. With y_gd = gmb = gds = 0 and y_source = 1 / (j omega Ls) the gate voltage for a
    unit gate current is R_in + j X_in of Eqs. 11 and 12 at r_nqs = 0."""
    matrix = np.array([
        [y_gs + y_gd + y_gate, -y_gs, -y_gd],
        [-y_gs - gm, y_gs + gm + gmb + gds + y_source, -gds],
        [gm - y_gd, -gm - gmb - gds, y_gd + gds + y_drain],
    ], dtype=complex)
    return np.linalg.solve(matrix, np.array([gate, source, drain], dtype=complex))


def cg_input_admittance(gm, gmb, gds, y_load):
    """Ours: admittance into the source of the common-gate stage whose drain sees y_load; gm alone
    without the bulk terms, as Eqs. 8 and 20 take it."""
    return (gm + gmb + gds) / (1 + gds / y_load)


def cg_output_admittance(gm, gmb, gds, y_source):
    """Ours: admittance into the drain of the common-gate stage whose source sees y_source."""
    return gds * y_source / (y_source + gm + gmb + gds)


def cg_noise_share(gm, gmb, gds, y_source, y_load):
    """Ours: the share of the common-gate stage's drain noise current that reaches its load;
    1 / (1 + gm2 R_I) of Eq. 29 for y_source = 1 / R_I without the bulk terms."""
    return 1 / (1 + (gm + gmb + gds) / y_source + gds / y_load)


def coupled_interstage(y_d1, y_cc, y_s2, y_cg):
    """Ours: the admittance that the drain of M1 sees, and the share of the current into it that
    enters M2, with Cc (y_cc) between D1 and S2. With Cc a short and y_cg = gm2 it is 1 / R_I + gm2
    and the factor R_I / (R_I + 1 / gm2) of Eq. 20."""
    inner = y_cc * (y_s2 + y_cg) / (y_cc + y_s2 + y_cg)
    admittance = y_d1 + inner
    return admittance, y_cc * y_cg / ((y_cc + y_s2 + y_cg) * admittance)


def cg_stage_voltages(gm, gmb, gds, y_source, y_load, source=0.0, drain=0.0):
    """Ours: node voltages (source, drain) of the common-gate stage with its gate at AC ground, for
    currents injected into its source and drain nodes."""
    total = gm + gmb + gds
    matrix = np.array([[y_source + total, -gds], [-total, y_load + gds]], dtype=complex)
    return np.linalg.solve(matrix, np.array([source, drain], dtype=complex))


def intermodulation_current(second, third, tone, beat, double):
    """Ours: the component at 2 w1 - w2 of a device's drain current for two tones of unit amplitude,
    by a Volterra series to third order.

    second and third are the derivatives of the drain current in (Vgs, Vds); tone is (vgs, vds) per
    unit amplitude at both tones; beat and double are (vgs, vds) per unit current from drain to
    source through the device's network at w1 - w2 and at 2 w1. With beat and double zero it is the
    device alone, and 2 |result| is the IM3 amplitude 3/4 a3 of Eq. 33.
    """
    tone = np.asarray(tone, dtype=complex)
    first, conjugate = tone / 2, np.conj(tone) / 2
    at_beat = np.asarray(beat, dtype=complex) * (first @ second @ conjugate)
    at_double = np.asarray(double, dtype=complex) * (first @ second @ first) / 2
    direct = np.einsum("ijk,i,j,k->", third, first, first, conjugate) / 2
    return complex(direct + first @ second @ at_beat + conjugate @ second @ at_double)


def iip3_amplitude_squared(a1, a3):
    """Eq. 34, A_IIP3^2."""
    return 4 / 3 * abs(a1 / a3)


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
    # Ours, when given: the squared impedance that M1's drain noise sees (input_stage_voltages), and
    # chi2 with the common-gate stage's bulk terms (cg_noise_share).
    drain_path = p.get("drain_path", (p["r_eq"] + p["r_nqs_eff"]) ** 2 + reactance ** 2)
    x2 = p.get("chi2", chi2(p["gm2"], p["r_i"], omega, p["omega_t2"], p["alpha2"], p["gamma2"], p["delta2"], p["kappa2"]))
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


def input_loss_term(share, series, r_eq):
    """Ours (R5): noise of the losses between the source and the gate, and of the series resistance
    in the gate loop, over the source's.

    share is the available power ratio of the input network. Referred to the source's own noise, the
    network adds (1 - share) / share, and a resistance in series with the gate (the gate resistance,
    and the loss of Ls referred to the gate) adds series / (share r_eq).
    """
    return (1 - share) / share + series / (share * r_eq)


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
