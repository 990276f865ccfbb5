import re
from pathlib import Path

import pytest

from dhatura_sizer import ngspice
from dhatura_sizer.mixer import spectrum

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches/mixer_core"
NETLIST = ROOT / "netlist/mixer_core.spice"
RECORD = ROOT / "design/mixer_core.sizing.toml"
LIMITS = ROOT / "signoff/mixer.limits.toml"


@pytest.fixture(scope="module")
def typical():
    return ngspice.corners(LIMITS)["tt"]


def elements(name):
    """Element lines of a bench by instance name, lower case, before .control."""
    text = (BENCHES / name).read_text().lower()
    lines = text[:text.index(".control")].splitlines()[1:]
    return {line.split()[0]: line.split()[1:] for line in lines if line.strip() and not line.startswith("*")}


def conversion(folder, corner, netlist=NETLIST, replace=None):
    text = (BENCHES / "conversion.sp").read_text()
    for old, new in (replace or {}).items():
        assert old in text
        text = text.replace(old, new)
    deck_path = folder / "conversion.sp"
    folder.mkdir(parents=True, exist_ok=True)
    deck_path.write_text(text)
    ngspice.run(ngspice.bench(deck_path, corner, netlist), folder / "run")
    return spectrum.analyse(folder / "run")


# CONDITIONS
# The specification's sources and loads, the same in both benches.

SOURCES = {
    "rrf": ["rfemf", "rf", "50"],
    "rlop": ["lopemf", "lop", "50"],
    "rlon": ["lonemf", "lon", "50"],
    "rifp": ["ifp", "0", "500"],
    "cifp": ["ifp", "0", "0.5p"],
    "rifn": ["ifn", "0", "500"],
    "cifn": ["ifn", "0", "0.5p"],
    "vsupply": ["vdd", "0", "{vdd}"],
    "xdut": ["rf", "lop", "lon", "ifp", "ifn", "vdd", "0", "mixer_core"],
}


@pytest.mark.parametrize("bench", ["conversion.sp", "bias.sp"])
def test_network_of_the_specification(bench):
    found = elements(bench)
    for name, words in SOURCES.items():
        assert found.get(name) == words, f"{bench}: {name}"


def test_conversion_tones():
    found = elements("conversion.sp")
    assert found["vrf"] == ["rfemf", "0", "dc", "0", "sin(0", "10m", "5.4g)"]
    assert found["vlop"] == ["lopemf", "0", "dc", "0", "sin(0", "0.6", "5.3g)"]
    assert found["vlon"] == ["lonemf", "0", "dc", "0", "sin(0", "-0.6", "5.3g)"]


def test_bias_sources_off():
    found = elements("bias.sp")
    for name, node in (("vrf", "rfemf"), ("vlop", "lopemf"), ("vlon", "lonemf")):
        assert found[name] == [node, "0", "dc", "0"]


# OPERATING POINT
# Divider by hand from the record and the kit's rppd at tt: 260 ohm per square over a width that the
# kit widens by 6 nm twice (in the subcircuit and again by the model's xw), and 35 ohm um per end.

def rppd_ohm(width_um, length_um):
    return 260.0 * length_um / (width_um + 0.012) + 2 * 35.0 / width_um


def test_bias_against_hand_calculation(tmp_path, typical):
    record = ngspice.read_toml(RECORD)["res"]
    top, bottom = (rppd_ohm(record[name]["width_um"], record[name]["length_um"]) for name in ("Rtop", "Rbot"))
    deck = ngspice.bench(BENCHES / "bias.sp", typical, NETLIST)
    printed = ngspice.run(deck, tmp_path, ("idd_ma", "vb_v"))
    idd_ma = typical["vdd"] / (top + bottom) * 1e3
    vb_v = typical["vdd"] * bottom / (top + bottom)
    print(f"idd_ma {printed['idd_ma']:.5f} against {idd_ma:.5f}, vb_v {printed['vb_v']:.4f} against {vb_v:.4f}")
    assert printed["idd_ma"] == pytest.approx(idd_ma, rel=0.005)
    assert printed["vb_v"] == pytest.approx(vb_v, abs=0.002)


# CONVERSION

@pytest.fixture(scope="module")
def bench(tmp_path_factory, typical):
    return conversion(tmp_path_factory.mktemp("conversion"), typical)


def test_rf_level_is_linear(tmp_path, typical, bench):
    lower = conversion(tmp_path / "lower", typical, replace={"sin(0 10m 5.4g)": "sin(0 3.162m 5.4g)"})
    print(f"gain at 10 mV {bench['conv_gain_db']:.4f} dB, at 3.16 mV {lower['conv_gain_db']:.4f} dB")
    assert bench["conv_gain_db"] == pytest.approx(lower["conv_gain_db"], abs=0.01)


def test_leak_follows_switch_mismatch(tmp_path, typical, bench):
    # M1 one finger short, its width in proportion
    text = NETLIST.read_text()
    line = re.search(r"^XM1 .*$", text, re.MULTILINE).group(0)
    fingers = int(re.search(r"\bng=(\d+)", line).group(1))
    width = float(re.search(r"\bw=([\d.]+)u", line).group(1))
    short = re.sub(r"\bng=\d+", f"ng={fingers - 1}", line)
    short = re.sub(r"\bw=[\d.]+u", f"w={width * (fingers - 1) / fingers:.6g}u", short)
    netlist = tmp_path / "short.spice"
    netlist.write_text(text.replace(line, short))

    balanced = bench
    skewed = conversion(tmp_path / "skewed", typical, netlist=netlist)
    print(f"lo_leak_dbm balanced {balanced['lo_leak_dbm']:.1f}, M1 at {fingers - 1} of {fingers} fingers "
          f"{skewed['lo_leak_dbm']:.1f}")
    assert skewed["lo_leak_dbm"] > -80
    assert skewed["lo_leak_dbm"] > balanced["lo_leak_dbm"] + 40
