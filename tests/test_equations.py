import math

import numpy as np
import pytest
import sympy

from dhatura_sizer import equations

OMEGA = 2 * math.pi * 5.4e9


# R3: GAIN WITH THE MILLER FACTOR, AGAINST A NODAL SOLVE OF FIG. 4

GM1, CGS, CGD, RNQS, GM2, RI, RL3, REQ = 30e-3, 60e-15, 25e-15, 7.0, 14e-3, 700.0, 2000.0, 50.0


def fig4_gain(lg, ls):
    """Transducer gain of the input stage of Fig. 4 by nodal analysis: the source (1 V behind
    REQ and Lg), r_nqs and Cgs in series, Cgd to the drain, gm across Cgs, Ls at the source and the
    common-gate input (gm2 beside R_I) at the drain. Nodes: gate, inner gate, source, drain."""
    matrix = np.zeros((4, 4), complex)
    current = np.zeros(4, complex)

    def branch(a, b, admittance):
        matrix[a, a] += admittance
        if b is not None:
            matrix[b, b] += admittance
            matrix[a, b] -= admittance
            matrix[b, a] -= admittance

    source = 1 / (REQ + 1j * OMEGA * lg)
    matrix[0, 0] += source
    current[0] += source
    branch(0, 1, 1 / RNQS)
    branch(1, 2, 1j * OMEGA * CGS)
    branch(0, 3, 1j * OMEGA * CGD)
    branch(2, None, 1 / (1j * OMEGA * ls))
    branch(3, None, GM2 + 1 / RI)
    for row, sign in ((3, 1), (2, -1)):
        matrix[row, 1] += sign * GM1
        matrix[row, 2] -= sign * GM1
    voltages = np.linalg.solve(matrix, current)
    return abs(GM2 * voltages[3]) ** 2 * RL3 / (1 / (4 * REQ))


def matched_inductors():
    miller = equations.miller_factor(GM1, GM2, RI)
    cgs_eff, _, r_nqs_eff = equations.effective_input_with_cgd(CGS, CGD, 0.0, RNQS, miller)
    factor = cgs_eff / CGS
    ls = (REQ - r_nqs_eff) * factor / (GM1 / CGS)
    _, x_in = equations.input_impedance(r_nqs_eff, GM1 / CGS, ls / factor, cgs_eff, OMEGA)
    return -x_in / OMEGA, ls, cgs_eff, miller


def test_gain_against_nodal_solve():
    lg, ls, cgs_eff, miller = matched_inductors()
    nodal = 10 * math.log10(fig4_gain(lg, ls))
    ours = 10 * math.log10(equations.transducer_gain_effective(REQ, REQ, RL3, GM1, cgs_eff, OMEGA,
                                                                 equations.interstage_transfer(GM2, 1 / RI)))
    printed = 10 * math.log10(equations.transducer_gain(REQ, REQ, RL3, GM1 / CGS, OMEGA, RI, GM2))
    print(f"nodal {nodal:.2f} dB, corrected {ours:.2f} dB, Eq. 20 as printed {printed:.2f} dB")
    assert ours == pytest.approx(nodal, abs=1.0)
    assert printed - nodal > 3.0


def test_miller_gain_is_eq20_without_miller():
    args = (REQ, 60.0, RL3, GM1 / CGS, OMEGA, RI, GM2)
    assert equations.transducer_gain_miller(*args, 0.0, 0.4) == equations.transducer_gain(*args)
    assert equations.transducer_gain_miller(*args, 1.5, 0.0) == equations.transducer_gain(*args)
    assert equations.transducer_gain_miller(*args, 1.5, 0.4) == pytest.approx(
        equations.transducer_gain(*args) / 1.6 ** 2)


def test_effective_gain_is_miller_gain_when_tuned():
    miller, alpha = 1.5, 0.4
    effective = equations.transducer_gain_effective(REQ, 60.0, RL3, GM1, (1 + alpha * miller) * CGS, OMEGA,
                                                    equations.interstage_transfer(GM2, 1 / RI))
    assert effective == pytest.approx(
        equations.transducer_gain_miller(REQ, 60.0, RL3, GM1 / CGS, OMEGA, RI, GM2, miller, alpha), rel=1e-12)


def test_detuned_terms_reduce_to_paper():
    assert equations.interstage_transfer(GM2, 1 / RI) == pytest.approx(RI / (RI + 1 / GM2), rel=1e-12)
    assert equations.miller_factor_detuned(GM1, GM2, 1 / RI) == pytest.approx(
        equations.miller_factor(GM1, GM2, RI), rel=1e-12)
    assert equations.output_match_ratio_detuned(RL3, 1 / 900.0, 0.0) == pytest.approx(
        equations.output_match_ratio(RL3, 900.0), rel=1e-12)
    assert equations.output_match_ratio_detuned(RL3, 1 / 900.0, 1e-3) < equations.output_match_ratio(RL3, 900.0)


# R4: OUTPUT MATCH

def test_matched_load_is_6_02_db_under_tank_power():
    assert 10 * math.log10(equations.output_match_ratio(2000.0, 2000.0)) == pytest.approx(-6.0206, abs=1e-4)
    for tap in (1000.0, 4000.0):
        assert equations.output_match_ratio(2000.0, tap) < 0.25


# R5: LOSSLESS SPIRALS GIVE THE PAPER'S EXPRESSIONS

def test_extended_transformation_is_eqs_2_to_4_without_pad_or_loss():
    cp = 80e-15
    r_eq, l_eq, source = equations.source_transformation(50.0, 3e-9, cp, OMEGA)
    ours = equations.source_transformation_pad_first(50.0, 0.0, 0.0, 3e-9, 0.0, 0.0, 0.0, cp, OMEGA)
    assert ours[0] == pytest.approx(r_eq, rel=1e-12)
    assert ours[1] == pytest.approx(l_eq, rel=1e-12)
    assert ours[2] == pytest.approx(source, rel=1e-12)


def test_quality_near_infinity_removes_loss_terms():
    lg_loss = equations.spiral_series_resistance(4e-9, 1e12, OMEGA)
    ls_loss = equations.spiral_series_resistance(0.5e-9, 1e12, OMEGA)
    r_eq, _, source = equations.source_transformation_pad_first(50.0, 0.0, 0.0, 4e-9, lg_loss, 0.0, 0.0, 0.0, OMEGA)
    share = equations.available_power_ratio(50.0, r_eq, source)
    assert share == pytest.approx(1.0, abs=1e-9)
    assert equations.input_loss_term(share, ls_loss, r_eq) == pytest.approx(0.0, abs=1e-9)
    assert equations.input_impedance_with_ls_loss(5.0, 2e11, 0.3e-9, 120e-15, OMEGA, ls_loss) == pytest.approx(
        equations.input_impedance(5.0, 2e11, 0.3e-9, 120e-15, OMEGA), rel=1e-9)


def test_quality_11_costs_noise():
    lg_loss = equations.spiral_series_resistance(4e-9, 11.0, OMEGA)
    r_eq, _, source = equations.source_transformation_pad_first(50.0, 0.0, 0.0, 4e-9, lg_loss, 0.0, 0.0, 0.0, OMEGA)
    share = equations.available_power_ratio(50.0, r_eq, source)
    # 12.3 ohm in series with 50 ohm: the share is 50 / 62.3
    assert share == pytest.approx(50.0 / (50.0 + lg_loss), rel=1e-9)
    assert 10 * math.log10(1 + equations.input_loss_term(share, 0.0, r_eq)) == pytest.approx(
        10 * math.log10((50.0 + lg_loss) / 50.0), rel=1e-9)


# R7: PAD BEFORE LG, AGAINST A NODAL SOLVE

def test_extended_transformation_against_nodal_solve():
    rs, pad_c, pad_r, lg, loss, c_rfin, cin, c_gate = 50.0, 50e-15, 30.0, 4.2e-9, 12.9, 31e-15, 3.6e-12, 13e-15
    r_eq, l_eq, source = equations.source_transformation_pad_first(rs, pad_c, pad_r, lg, loss, c_rfin, cin, c_gate,
                                                                   OMEGA)
    # nodes: pad, RFIN, gate; the source is 1 V behind rs
    pad = 1 / (pad_r + 1 / (1j * OMEGA * pad_c))
    series_lg = 1 / (loss + 1j * OMEGA * lg)
    series_cin = 1j * OMEGA * cin
    matrix = np.array([
        [1 / rs + pad + series_lg, -series_lg, 0],
        [-series_lg, series_lg + 1j * OMEGA * c_rfin + series_cin, -series_cin],
        [0, -series_cin, series_cin + 1j * OMEGA * c_gate],
    ])
    opened = np.linalg.solve(matrix, np.array([1 / rs, 0, 0]))[2]
    impedance = np.linalg.inv(matrix)[2, 2]
    assert complex(r_eq, OMEGA * l_eq) == pytest.approx(impedance, rel=1e-9)
    assert source == pytest.approx(opened, rel=1e-9)


# R2: NOISE FIGURE REFERRED TO 290 K

@pytest.mark.parametrize("temp, expected", [(-40.0, 2.56), (27.0, 3.09), (85.0, 3.49)])
def test_attenuator_at_three_temperatures(temp, expected):
    loss = 10 ** (3.0103 / 10)
    terms = equations.refer_to_290({"attenuator": loss - 1}, temp)
    assert equations.nf_db(equations.noise_factor(terms)) == pytest.approx(expected, abs=0.05)


# EQ. 47 AGAINST THE TAYLOR COEFFICIENTS OF EQ. 39

@pytest.mark.parametrize("c_prime", [-1.0, 2.5 - 4.0j])
def test_eq47_against_series_of_eq39(c_prime):
    c0, c1, c2, c3, c4 = 1e-3, 0.2, 0.9, 0.3 + 0.1j, 0.05
    v = sympy.symbols("v")
    current = c0 * (c1 + c_prime * v) ** 2 / (c2 + c3 * v + c_prime ** 2 * c4 * v ** 2)
    series = sympy.series(current, v, 0, 4).removeO()
    a1 = complex(series.coeff(v, 1))
    a3 = complex(series.coeff(v, 3))
    by_series = 4 / 3 * abs(a1 / a3)
    assert equations.stage_iip3_amplitude_squared_series(c_prime, c1, c2, c3, c4) == pytest.approx(by_series, rel=1e-6)
    # Eq. 47 as printed differs in its c4 term, and agrees without it
    assert equations.stage_iip3_amplitude_squared(c_prime, c1, c2, c3, c4) != pytest.approx(by_series, rel=1e-3)
    assert equations.stage_iip3_amplitude_squared(c_prime, c1, c2, c3, 0.0) == pytest.approx(
        equations.stage_iip3_amplitude_squared_series(c_prime, c1, c2, c3, 0.0), rel=1e-12)


def test_cascade_is_led_by_the_weaker_stage():
    weak_first = equations.cascade_iip3_amplitude_squared(0.01, 1.0, 3.0)
    weak_second = equations.cascade_iip3_amplitude_squared(1.0, 0.01, 3.0)
    assert weak_first < 0.01 and weak_second < 0.01 / 9 * 1.001
    assert weak_second < weak_first


# EQ. 32 TERMS

def test_noise_terms_reduce_without_detuning():
    p = dict(r_eq=50.0, r_in=50.0, r_nqs_eff=4.0, omega=OMEGA, omega_t1=2e11, omega_t2=2.4e11, gm1=30e-3,
             gm2=14e-3, r_i=700.0, r_l3=2000.0, miller=1.9, alpha=0.4, cgs1_eff=100e-15,
             gamma1=0.9, alpha1=1.0, delta1=4 / 3, kappa1=5.0, gamma2=0.9, alpha2=1.0, delta2=4 / 3, kappa2=5.0)
    plain = equations.noise_terms(p)
    explicit = equations.noise_terms(dict(p, factor=1 + 0.4 * 1.9, transfer=1 / (1 + 1 / (14e-3 * 700.0)),
                                          reactance=0.0))
    for name in plain:
        assert explicit[name] == pytest.approx(plain[name], rel=1e-12)
    detuned = equations.noise_terms(dict(p, reactance=40.0))
    assert all(detuned[name] >= plain[name] for name in plain)
