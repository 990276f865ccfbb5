import math
import tomllib
from pathlib import Path

import pytest

from dhatura_sizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
PARAMS = ROOT / "models/lna_core.params.lib"


@pytest.fixture(scope="module")
def stated():
    with open(ROOT / "design/lna_core.sizing.toml", "rb") as handle:
        return tomllib.load(handle)


def one_port(folder, element, frequency):
    # The far end is grounded, so the port sees the model as a one-port.
    deck = "\n".join([
        "one-port impedance",
        f'.include "{PARAMS}"',
        f'.include "{ROOT / "models/spiral.lib"}"',
        f'.include "{ROOT / "models/pad.lib"}"',
        "vin p 0 dc 0 ac 1",
        element,
        ".control",
        f"ac lin 1 {frequency} {frequency}",
        "let z = -v(p) / i(vin)",
        "let zr = real(z)",
        "let zi = imag(z)",
        "print zr zi",
        ".endc",
        ".end",
    ]) + "\n"
    figures = ngspice.run(deck, folder, expect=("zr", "zi"))
    return figures["zr"], figures["zi"]


@pytest.mark.parametrize("name", ["lg", "ls", "l1", "l2", "l3"])
def test_spiral_q_at_f0(tmp_path, stated, name):
    frequency = stated["block"]["frequency_ghz"] * 1e9
    resistance, reactance = one_port(tmp_path, f"xl p 0 0 spiral l={{{name}}}", frequency)
    quality = reactance / resistance
    print(f"{name}: Q = {quality:.3f} at {frequency / 1e9:g} GHz (stated {stated['spiral']['q']:g})")
    assert quality == pytest.approx(stated["spiral"]["q"], rel=0.02)


def test_pad_capacitance_and_loss(tmp_path, stated):
    frequency = stated["block"]["frequency_ghz"] * 1e9
    resistance, reactance = one_port(tmp_path, "xpad p 0 pad", frequency)
    capacitance = -1 / (2 * math.pi * frequency * reactance)
    print(f"pad: C = {capacitance * 1e15:.2f} fF, R = {resistance:.2f} ohm")
    assert capacitance == pytest.approx(stated["pad"]["capacitance_ff"] * 1e-15, rel=0.02)
    assert resistance == pytest.approx(stated["pad"]["resistance_ohm"], rel=0.02)


# RUNNER FAILURES

def test_unknown_subcircuit_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        one_port(tmp_path, "xl p 0 0 nospiral l=1n", 5.4e9)


def test_missing_vector_fails(tmp_path):
    deck = "missing vector\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(a)\nprint x\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="y"):
        ngspice.run(deck, tmp_path, expect=("x", "y"))


def test_nan_value_fails(tmp_path):
    deck = "nan value\nr1 a 0 1k\nv1 a 0 0\n.control\nop\nlet x = v(a) / v(a)\nprint x\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, expect=("x",))


def test_unparsed_value_fails(tmp_path):
    deck = "unparsed value\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho x = abc\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError, match="unparsed"):
        ngspice.run(deck, tmp_path, expect=())


def test_simulator_error_fails(tmp_path):
    deck = "no ground path\nr1 a b 1k\nv1 a 0 1\nc1 b c 1p\n.control\nop\nlet x = v(b)\nprint x\n.endc\n.end\n"
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(deck, tmp_path, expect=("x",))
