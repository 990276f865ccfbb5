import math
import re
from pathlib import Path

import numpy as np
import pytest
import skrf

from dhatura_sizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
INCLUDES = [ROOT / "models/lna_core.params.lib", ROOT / "models/spiral.lib", ROOT / "models/pad.lib"]
NETLIST = ROOT / "netlist/lna_core.spice"
SWEEP = "sp lin 40 0.5e9 20e9"


@pytest.fixture(scope="module")
def typical():
    return ngspice.corners()["tt"]


def bench(tmp_path, name, corner, extra=""):
    deck = ngspice.bench(ROOT / f"benches/lna_core/{name}.sp", corner, NETLIST, INCLUDES)
    if extra:
        deck = deck.replace("\n.endc", "\n" + extra + "\n.endc", 1)
    return ngspice.run(deck, tmp_path / name)


# OPERATING POINT

def test_sp_runs_at_bias_operating_point(tmp_path, typical):
    sp = bench(tmp_path, "sp", typical)
    bias = bench(tmp_path, "bias", typical)
    print(f"idd_ma: sp {sp['idd_ma']:.4f}, bias {bias['idd_ma']:.4f}")
    assert sp["idd_ma"] == pytest.approx(bias["idd_ma"], rel=0.01)


def test_bias_branches_add_up(tmp_path, typical):
    bias = bench(tmp_path, "bias", typical)
    branches = bias["i1_ma"] + bias["i2_ma"] + bias["iref1_ma"] + bias["iref2_ma"]
    assert branches == pytest.approx(bias["idd_ma"], rel=0.005)


def test_copy_ratios_against_device_currents(tmp_path, typical):
    # The schematic keeps the kit's device names, so the drain currents can be read directly.
    probes = "print " + " ".join(f"@n.xdut.{name}.nsg13_lv_nmos[ids]" for name in ("xm1", "xm2", "xm3", "xm4"))
    bias = bench(tmp_path, "bias", typical, probes)
    ids = {name: bias[f"@n.xdut.{name}.nsg13_lv_nmos[ids]"] for name in ("xm1", "xm2", "xm3", "xm4")}
    print(f"ratio1 {bias['ratio1']:.3f} against {ids['xm1'] / ids['xm3']:.3f}, "
          f"ratio2 {bias['ratio2']:.3f} against {ids['xm2'] / ids['xm4']:.3f}")
    assert bias["ratio1"] == pytest.approx(ids["xm1"] / ids["xm3"], rel=0.005)
    assert bias["ratio2"] == pytest.approx(ids["xm2"] / ids["xm4"], rel=0.005)


# STABILITY FACTORS
# The lines of the sp bench that compute K and mu run on small passive two-ports.

def stability_lines():
    text = (ROOT / "benches/lna_core/sp.sp").read_text()
    match = re.search(r"^\* STABILITY\n(.*?^print k_min mu_min)$", text, re.MULTILINE | re.DOTALL)
    assert match, "benches/lna_core/sp.sp has no STABILITY block"
    return match.group(1)


def attenuator_deck(extra_elements, sweep=SWEEP, lines=None):
    # 3 dB pi attenuator for 50 ohm: shunt 292.4 ohm, series 17.61 ohm
    return "\n".join([
        "two-port for the stability lines",
        "vport1 in 0 dc 0 ac 1 portnum 1 z0 50",
        "vport2 out 0 dc 0 ac 1 portnum 2 z0 50",
        "rs1 a 0 292.4",
        "rser a b 17.61",
        "rs2 b 0 292.4",
        *extra_elements,
        ".control",
        sweep,
        "wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2",
        lines if lines is not None else stability_lines(),
        ".endc",
        ".end",
    ]) + "\n"


def network(folder):
    data = np.loadtxt(folder / "sp.dat")
    frequency = data[:, 0]
    column = lambda k: data[:, 1 + 3 * k] + 1j * data[:, 2 + 3 * k]
    s = np.zeros((len(frequency), 2, 2), complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (column(k) for k in range(4))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=50)


def mu_load(s):
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return (1 - abs(s[:, 0, 0]) ** 2) / (abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + abs(s[:, 0, 1] * s[:, 1, 0]))


def test_matched_attenuator_by_hand(tmp_path):
    figures = ngspice.run(attenuator_deck(["rin in a 0.001", "rout b out 0.001"]), tmp_path, ("k_min", "mu_min"))
    gain = 10 ** (-3.0 / 20)
    print(f"k_min {figures['k_min']:.4f} mu_min {figures['mu_min']:.4f}")
    assert figures["k_min"] == pytest.approx((1 + gain ** 4) / (2 * gain ** 2), rel=0.01)
    assert figures["mu_min"] == pytest.approx(1 / gain ** 2, rel=0.01)


@pytest.mark.parametrize("elements, least_at", [
    (["rin in a 0.001", "rout b out 0.001", "rlossy b mid 100", "llossy mid 0 1n"], "top"),
    (["rin in a 0.001", "rout b out 0.001", "rlossy b mid 100", "clossy mid 0 1p"], "bottom"),
])
def test_least_factors_against_scikit_rf(tmp_path, elements, least_at):
    figures = ngspice.run(attenuator_deck(elements), tmp_path, ("k_min", "mu_min"))
    two_port = network(tmp_path)
    rollett = two_port.stability
    mu = mu_load(two_port.s)
    assert np.argmin(rollett) == (len(rollett) - 1 if least_at == "top" else 0)
    assert rollett.max() > 1.05 * rollett.min()
    assert figures["k_min"] == pytest.approx(rollett.min(), rel=1e-3)
    assert figures["mu_min"] == pytest.approx(mu.min(), rel=1e-3)


def test_stability_lines_fail_without_sweep(tmp_path):
    deck = attenuator_deck(["rin in a 0.001", "rout b out 0.001"], sweep="op")
    deck = deck.replace("wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2\n", "")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, ("k_min", "mu_min"))


# GROUND RETURNS
# Node 0 is the far side of the stated leads. Only the supply source and the ground lead
# may touch it, so that every RF return of a bench goes through the die ground.

GROUND_ALLOWED = {"vsupply", "xwirevss"}
REPLICAS = {"vrep1", "xrep1", "vrep2", "xrep2"}  # bias: the reference replicas stand apart from the block


def ground_touches(text):
    touches = []
    control = False
    for line in text.splitlines()[1:]:
        words = line.split()
        if words and words[0].lower() in (".control", ".endc"):
            control = words[0].lower() == ".control"
            continue
        if control or not words or words[0][0] in "*.+" or words[0].startswith("."):
            continue
        nodes = [word for word in words[1:] if "=" not in word and not word.startswith("{")]
        if words[0][0].lower() == "x":
            nodes = nodes[:-1]
        elif words[0][0].lower() in "vrlcieb":
            nodes = nodes[:2]
        if "0" in nodes or "gnd" in [node.lower() for node in nodes]:
            touches.append(words[0].lower())
    return touches


def stray_ground(text):
    return [name for name in ground_touches(text) if name not in GROUND_ALLOWED | REPLICAS]


@pytest.mark.parametrize("deck", sorted(path.name for path in (ROOT / "benches/lna_core").glob("*.sp")))
def test_bench_returns_through_die_ground(deck):
    text = (ROOT / "benches/lna_core" / deck).read_text()
    assert set(ground_touches(text)) - REPLICAS == GROUND_ALLOWED, deck
    assert stray_ground(text) == []


@pytest.mark.parametrize("old, new", [
    ("xls s1 vss vss spiral", "xls s1 0 vss spiral"),
    ("xls s1 vss vss spiral", "xls s1 vss 0 spiral"),
    ("vport2 out vss dc 0", "vport2 out 0 dc 0"),
    ("xpadin in vss pad", "xpadin in gnd pad"),
])
def test_stray_ground_is_found(old, new):
    text = (ROOT / "benches/lna_core/sp.sp").read_text()
    assert old in text
    assert stray_ground(text.replace(old, new)) != []
