import math
import re

import numpy as np
import pytest

from dhatura_sizer import characterise, ngspice, record
from dhatura_sizer.lna import compare, design, equations, idealised, sizing
from project import ROOT

RECORD = ROOT / "design/lna_core.sizing.toml"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    result = characterise.characterise(["tt"], tmp_path_factory.mktemp("characterise"), 2.0)["tt"]
    return design.corner_device(result)


# R2: THE NOISE METHOD OF THE COMPARISON ON A MATCHED ATTENUATOR

SHUNT, SERIES = 292.4, 17.61  # a 3 dB pi attenuator for 50 ohm


def available_gain():
    """Available power at the output over that of the 50 ohm source, by nodal analysis."""
    source = 1 / 50
    matrix = np.array([[source + 1 / SHUNT + 1 / SERIES, -1 / SERIES], [-1 / SERIES, 1 / SERIES + 1 / SHUNT]])
    open_voltage = np.linalg.solve(matrix, [source, 0.0])[1]  # per volt of EMF
    output_impedance = np.linalg.inv(matrix)[1, 1]
    return abs(open_voltage) ** 2 / (4 * output_impedance) / (1 / (4 * 50))


@pytest.mark.parametrize("temp", [-40.0, 27.0, 85.0])
def test_noise_referral_on_an_attenuator(temp, tmp_path):
    deck = "\n".join([
        "3 dB attenuator with noiseless terminations",
        f".temp {temp:g}",
        "vsource emf 0 dc 0 ac 1",
        "rsource emf in 50 noisy=0",
        f"r1 in 0 {SHUNT}", f"r2 in out {SERIES}", f"r3 out 0 {SHUNT}",
        "rload out 0 50 noisy=0",
        ".control", *compare.noise_control(), ".endc", ".end"]) + "\n"
    figures = ngspice.run(deck, tmp_path, ("nf_db",))
    loss = 1 / available_gain()
    expected = 10 * math.log10(1 + (loss - 1) * (temp + 273.15) / 290)
    print(f"{temp:g} C: {figures['nf_db']:.4f} dB in ngspice, {expected:.4f} dB by hand")
    assert figures["nf_db"] == pytest.approx(expected, abs=0.01)
    assert 2.5 < expected < 3.5


# THE TOOL'S MIM CAPACITANCE AGAINST THE KIT'S cap_cmim

@pytest.mark.parametrize("cap", ["typ", "bcs", "wcs"])
def test_mim_capacitance_against_the_kit(cap, tmp_path):
    stated = record.load(RECORD)
    names = sorted(stated["cap"])
    corner = dict(ngspice.corners()["tt"], cap=cap)
    lines = ["cap_cmim of the record", ngspice.header(corner)]
    for name in names:
        size = stated["cap"][name]
        lines += [f"v{name} n{name} 0 dc 0 ac 1"]
        lines += [f"x{name}_{index} n{name} 0 cap_cmim w={size['width_um']}u l={size['length_um']}u"
                  for index in range(size["count"])]
    lines += [".control", "ac lin 1 1e6 1e6"]
    lines += [f"let c_{name.lower()} = imag(-i(v{name})) / (2 * 3.141592653589793 * 1e6)" for name in names]
    lines += ["print " + " ".join(f"c_{name.lower()}" for name in names), ".endc", ".end"]
    figures = ngspice.run("\n".join(lines) + "\n", tmp_path, [f"c_{name.lower()}" for name in names])
    for name in names:
        size = stated["cap"][name]
        ours = design.mim_capacitance(size["width_um"], size["length_um"], size["count"]) * design.MIM_CORNER[cap]
        print(f"{name} at cap {cap}: {ours * 1e15:.2f} fF by the tool, {figures[f'c_{name.lower()}'] * 1e15:.2f} fF in the kit")
        assert ours == pytest.approx(figures[f"c_{name.lower()}"], rel=0.01)


# OURS: THE COMMON-GATE STAGE AGAINST NGSPICE

def test_common_gate_input_against_ngspice(typical, tmp_path):
    _, sizes = sizing.read(RECORD)
    width, vgs, load_ohm, omega = 2.0, 0.66, 1200.0, 2 * math.pi * 5.4e9
    deck = "\n".join([
        "common-gate stage of M2 with a resistive load",
        ngspice.header(ngspice.corners()["tt"]),
        f"vgate g 0 dc {vgs}",
        "vdd vdd 0 {vdd}",
        "lfeed vdd d 1m",
        f"rload d blocked {load_ohm}", "cblock blocked 0 1u",
        "lreturn s 0 1m",
        "iinject 0 s dc 0 ac 1",
        *idealised.fingers("m2", sizes.m2, "d g s 0", width),
        ".control", "ac lin 1 5.4e9 5.4e9", "let yr = real(1 / v(s))", "let yi = imag(1 / v(s))", "print yr yi",
        ".endc", ".end"]) + "\n"
    figures = ngspice.run(deck, tmp_path, ("yr", "yi"))
    simulated = complex(figures["yr"], figures["yi"])
    device = typical.small_signal(sizes.m2 * width, vgs, typical.vdd)
    y_load = 1 / load_ohm + 1j * omega * (device["cgd"] + sizes.m2 * width * typical.cjd_per_um)
    ours = (equations.cg_input_admittance(device["gm"], device["gmb"], device["gds"], y_load)
            + 1j * omega * (device["cgs"] + sizes.m2 * width * typical.cjs_per_um))
    plain = device["gm"] + 1j * omega * (device["cgs"] + sizes.m2 * width * typical.cjs_per_um)
    print(f"into the source of M2: {simulated * 1e3:.3f} mS in ngspice, {ours * 1e3:.3f} mS ours, "
          f"{plain * 1e3:.3f} mS with gm2 alone")
    assert abs(ours / simulated - 1) < 0.05
    assert abs(plain / simulated - 1) > 0.10


# THE IDEALISED NETLIST

def test_idealised_netlist_holds_the_record(typical):
    inputs, sizes = sizing.read(RECORD)
    text = "\n".join(idealised.block(inputs, sizes, typical, (0.7, 0.7)))
    assert len(re.findall(r"^xm1_\d+ d1 g1 s1 0 sg13_lv_nmos w=2u l=0.13u .*pre_layout=0$", text, re.M)) == sizes.m1
    assert len(re.findall(r"^xm2_\d+ d2 g2 s2 0 sg13_lv_nmos ", text, re.M)) == sizes.m2
    assert " m=" not in text and " ng=" not in text
    values = {match[0]: float(match[1]) for match in re.findall(r"^(c\w+) \S+ \S+ (\S+)$", text, re.M)}
    assert values["cc3"] == pytest.approx(sizes.c3, rel=1e-5)
    assert values["ccin"] == pytest.approx(inputs.cin, rel=1e-5)
    assert values["cwgate"] == pytest.approx(inputs.wiring["gate"], rel=1e-5)
    rb1 = float(re.search(r"^rb1 g3 g1 (\S+)$", text, re.M).group(1))
    assert rb1 == pytest.approx(design.feed_resistance(inputs, typical), rel=1e-5)


def test_idealised_netlist_moves_its_mim_with_the_cap_corner(typical):
    inputs, sizes = sizing.read(RECORD)
    for cap, scale in (("bcs", 0.9), ("wcs", 1.1)):
        moved = design.CornerDevice(**{**typical.__dict__, "cap": cap})
        text = "\n".join(idealised.block(inputs, sizes, moved, (0.7, 0.7)))
        assert float(re.search(r"^cc3 d2 out (\S+)$", text, re.M).group(1)) == pytest.approx(sizes.c3 * scale, rel=1e-5)
