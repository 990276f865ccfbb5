import math

import numpy as np
import pytest
import sympy

from dhatura_sizer import ngspice
from dhatura_sizer.lna import equations

OMEGA = 2 * math.pi * 5.4e9


# R3: GAIN WITH THE MILLER FACTOR, AGAINST A NODAL SOLVE OF FIG. 4

GM1, CGS, CGD, RG, GM2, RI, RL3, REQ = 30e-3, 60e-15, 25e-15, 2.0, 14e-3, 700.0, 2000.0, 50.0
LG, LS = 4.0e-9, 0.45e-9


def fig4_gain(lg, ls):
    """Transducer gain of the input stage of Fig. 4 by nodal analysis, written here apart from the
    tool: the source (1 V behind REQ and Lg), the gate resistance, Cgs, Cgd to the drain, gm across
    Cgs, Ls at the source and the common-gate input (gm2 beside R_I) at the drain, whose current
    gm2 v_d feeds R_L3. Nodes: gate, inner gate, source, drain."""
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
    branch(0, 1, 1 / RG)
    branch(1, 2, 1j * OMEGA * CGS)
    branch(1, 3, 1j * OMEGA * CGD)
    branch(2, None, 1 / (1j * OMEGA * ls))
    branch(3, None, GM2 + 1 / RI)
    for row, sign in ((3, 1), (2, -1)):
        matrix[row, 1] += sign * GM1
        matrix[row, 2] -= sign * GM1
    voltages = np.linalg.solve(matrix, current)
    return abs(GM2 * voltages[3]) ** 2 * RL3 / (1 / (4 * REQ))


def ours(lg, ls):
    """The tool's gain: the transfer of Eq. 24 with Cgs1,eff and R_in from the input-stage network."""
    y_drain = GM2 + 1 / RI
    v_gate, _, v_drain = equations.input_stage_voltages(1j * OMEGA * CGS, 1j * OMEGA * CGD, GM1, 0.0, 0.0,
                                                         1 / (1j * OMEGA * ls), y_drain, gate=1.0)
    z_in = RG + v_gate
    cgs_eff = GM1 / (OMEGA * abs(y_drain * v_drain))
    return equations.transducer_gain_effective(REQ, z_in.real, RL3, GM1, cgs_eff, OMEGA, GM2 / y_drain,
                                               OMEGA * lg + z_in.imag)


def test_gain_against_nodal_solve():
    nodal = 10 * math.log10(fig4_gain(LG, LS))
    corrected = 10 * math.log10(ours(LG, LS))
    printed = 10 * math.log10(equations.transducer_gain(REQ, REQ, RL3, GM1 / CGS, OMEGA, RI, GM2))
    print(f"nodal {nodal:.2f} dB, corrected {corrected:.2f} dB, Eq. 20 as printed {printed:.2f} dB")
    assert corrected == pytest.approx(nodal, abs=1.0)
    assert printed - nodal > 3.0


def test_gain_against_ngspice(tmp_path):
    """The same linear elements as fig4_gain in an ngspice .ac run, a second simulation."""
    deck = "\n".join([
        "input stage of Fig. 4, linear elements",
        "vsource emf 0 dc 0 ac 1", f"rsource emf a {REQ}", f"lg a gate {LG}", f"rg gate inner {RG}",
        f"cgs inner source {CGS}", f"cgd inner drain {CGD}", f"ls source 0 {LS}",
        f"gm1 drain source inner source {GM1}", f"rdrain drain 0 {1 / (GM2 + 1 / RI)}",
        ".control", "ac lin 1 5.4e9 5.4e9", "let vd = mag(v(drain))", "print vd", ".endc", ".end"]) + "\n"
    drain = ngspice.run(deck, tmp_path, ("vd",))["vd"]
    simulated = 10 * math.log10((GM2 * drain) ** 2 * RL3 * 4 * REQ)
    corrected = 10 * math.log10(ours(LG, LS))
    print(f"ngspice {simulated:.3f} dB, corrected {corrected:.3f} dB")
    assert corrected == pytest.approx(simulated, abs=0.05)


def test_miller_gain_is_eq20_without_miller():
    args = (REQ, 60.0, RL3, GM1 / CGS, OMEGA, RI, GM2)
    assert equations.transducer_gain_miller(*args, 0.0, 0.4) == equations.transducer_gain(*args)
    assert equations.transducer_gain_miller(*args, 1.5, 0.0) == equations.transducer_gain(*args)
    assert equations.transducer_gain_miller(*args, 1.5, 0.4) == pytest.approx(
        equations.transducer_gain(*args) / 1.6 ** 2)


def test_effective_gain_is_miller_gain_when_tuned():
    miller, alpha = 1.5, 0.4
    effective = equations.transducer_gain_effective(REQ, 60.0, RL3, GM1, (1 + alpha * miller) * CGS, OMEGA,
                                                    RI / (RI + 1 / GM2))
    assert effective == pytest.approx(
        equations.transducer_gain_miller(REQ, 60.0, RL3, GM1 / CGS, OMEGA, RI, GM2, miller, alpha), rel=1e-12)


# OURS: STAGES WITH THE BULK TERMS REDUCE TO THE PAPER'S

def test_input_stage_is_eqs_11_and_12_without_bulk_terms():
    v_gate, _, _ = equations.input_stage_voltages(1j * OMEGA * CGS, 0.0, GM1, 0.0, 0.0, 1 / (1j * OMEGA * LS),
                                                  GM2 + 1 / RI, gate=1.0)
    r_in, x_in = equations.input_impedance(0.0, GM1 / CGS, LS, CGS, OMEGA)
    assert v_gate == pytest.approx(complex(r_in, x_in), rel=1e-12)


def test_common_gate_terms_reduce_to_gm2():
    load = 1 / 1200.0 + 3e-4j
    assert equations.cg_input_admittance(GM2, 0.0, 0.0, load) == pytest.approx(GM2, rel=1e-12)
    assert equations.cg_noise_share(GM2, 0.0, 0.0, 1 / RI, load) == pytest.approx(1 / (1 + GM2 * RI), rel=1e-12)
    assert equations.cg_output_admittance(GM2, 2e-3, 0.0, 1 / RI) == 0.0
    # gm / gds near 28 and gmb / gm near 0.12, as on sg13_lv_nmos: the stage takes far less than gm2
    bulk = equations.cg_input_admittance(GM2, 0.12 * GM2, GM2 / 28, 1 / 1200.0)
    assert 0.6 * GM2 < abs(bulk) < 0.8 * GM2


def test_common_gate_voltages_against_its_admittances():
    gm, gmb, gds, source, load = GM2, 0.12 * GM2, GM2 / 28, 1 / RI + 2e-3j, 1 / 1200.0 - 1e-4j
    v_source, v_drain = equations.cg_stage_voltages(gm, gmb, gds, source, load, source=1.0)
    assert v_source == pytest.approx(1 / (source + equations.cg_input_admittance(gm, gmb, gds, load)), rel=1e-12)
    v_source, v_drain = equations.cg_stage_voltages(gm, gmb, gds, source, load, drain=1.0)
    assert v_drain == pytest.approx(1 / (load + equations.cg_output_admittance(gm, gmb, gds, source)), rel=1e-12)


def test_coupled_interstage_with_cc_shorted_is_eq_20s_transfer():
    y_d1, y_s2 = 1 / (2 * RI) + 1e-3j, 1 / (2 * RI) - 1e-3j
    admittance, share = equations.coupled_interstage(y_d1, 1e9, y_s2, GM2)
    assert admittance == pytest.approx(1 / RI + GM2, rel=1e-6)
    assert share == pytest.approx(RI / (RI + 1 / GM2), rel=1e-6)


def test_output_match_share_is_the_ratio_for_a_lossless_tap():
    r_l3, c3, port = 2000.0, 90e-15, 1 / 50 + 1j * OMEGA * 30e-15
    y_c3 = 1j * OMEGA * c3
    tap = y_c3 * port / (y_c3 + port)
    y_load = 1 / r_l3 + tap.real  # susceptance tuned out at resonance
    assert equations.output_match_share(y_load, y_c3, port, 50.0, r_l3) == pytest.approx(
        equations.output_match_ratio(r_l3, 1 / tap.real), rel=1e-12)


# OURS: IM3 BY THE VOLTERRA SERIES, AGAINST A HAND CALCULATION

@pytest.mark.parametrize("resistance", [0.0, 40.0])
def test_intermodulation_of_a_degenerated_device(resistance):
    """A device i = g1 v + g2 v^2 + g3 v^3 with a resistor R in its source, driven by v_in: the
    series of i in v_in has c1 = g1 / (1 + g1 R) and c3 = (g3 (1 + g1 R) - 2 g2^2 R) / (1 + g1 R)^5,
    and its IM3 amplitude for two tones of unit amplitude is 3/4 c3."""
    g1, g2, g3 = 30e-3, 0.2, -0.5
    loop = 1 + g1 * resistance
    c1, c3 = g1 / loop, (g3 * loop - 2 * g2 ** 2 * resistance) / loop ** 5
    second = np.array([[2 * g2, 0.0], [0.0, 0.0]])
    third = np.zeros((2, 2, 2))
    third[0, 0, 0] = 6 * g3
    response = np.array([-resistance / loop, 0.0])  # vgs per unit current from drain to source
    current = equations.intermodulation_current(second, third, [1 / loop, 0.0], response, response) / loop
    assert 2 * abs(current) == pytest.approx(3 / 4 * abs(c3), rel=1e-9)
    amplitude = equations.iip3_amplitude_squared(c1, 8 / 3 * current)
    assert amplitude == pytest.approx(4 / 3 * abs(c1 / c3), rel=1e-9)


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


def test_port_impedance_is_eq_13_without_pad_or_loss():
    cp, lg, z_gate = 80e-15, 3e-9, complex(45.0, -160.0)
    printed = equations.input_impedance_at_plane1(z_gate.real, z_gate.imag, lg, cp, OMEGA)
    assert equations.port_impedance(0.0, 0.0, lg, 0.0, 0.0, 0.0, cp, OMEGA, z_gate) == pytest.approx(printed, rel=1e-12)


def test_port_impedance_against_nodal_solve():
    pad_c, pad_r, lg, loss, c_rfin, cin, c_gate, feed = 50e-15, 30.0, 4.2e-9, 12.9, 31e-15, 3.6e-12, 13e-15, 1 / 2500
    z_gate = complex(40.0, -170.0)
    # nodes: port, RFIN, gate; a unit current into the port
    pad = 1 / (pad_r + 1 / (1j * OMEGA * pad_c))
    series_lg = 1 / (loss + 1j * OMEGA * lg)
    series_cin = 1j * OMEGA * cin
    matrix = np.array([
        [pad + series_lg, -series_lg, 0],
        [-series_lg, series_lg + 1j * OMEGA * c_rfin + series_cin, -series_cin],
        [0, -series_cin, series_cin + 1j * OMEGA * c_gate + feed + 1 / z_gate],
    ])
    nodal = np.linalg.solve(matrix, np.array([1.0, 0, 0]))[0]
    assert equations.port_impedance(pad_c, pad_r, lg, loss, c_rfin, cin, c_gate, OMEGA, z_gate, feed) == \
        pytest.approx(nodal, rel=1e-9)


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
