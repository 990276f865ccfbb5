import re
from pathlib import Path

import pytest

from dhatura_sizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
INCLUDES = [ROOT / "models/lna_core.params.lib", ROOT / "models/spiral.lib", ROOT / "models/pad.lib"]
DEVICE = re.compile(r"^(XM\d+) (\S+ \S+ \S+ \S+) sg13_lv_nmos w=(\S+)u l=(\S+) ng=(\d+) m=1$")


def finger_form(text):
    # One instance per finger, as in the extracted netlist
    lines = []
    for line in text.splitlines():
        match = DEVICE.match(line)
        if not match:
            lines.append(line)
            continue
        name, nodes, width, length, fingers = match.groups()
        finger = float(width) / int(fingers)
        lines += [f"{name}_{i} {nodes} sg13_lv_nmos w={finger:g}u l={length} ng=1" for i in range(int(fingers))]
    return "\n".join(lines) + "\n"


def sp(folder, drop=None, bench_edits=()):
    netlist = finger_form((ROOT / "netlist/lna_core.spice").read_text())
    if drop:
        kept = [line for line in netlist.splitlines() if not line.startswith(drop + " ")]
        assert len(kept) < len(netlist.splitlines()), drop
        netlist = "\n".join(kept) + "\n"
    folder.mkdir(parents=True)
    (folder / "lna_core.spice").write_text(netlist)
    deck = ngspice.bench(ROOT / "benches/lna_core/sp.sp", ngspice.corners()["tt"], folder / "lna_core.spice", INCLUDES)
    for old, new in bench_edits:
        assert old in deck, old
        deck = deck.replace(old, new)
    figures = ngspice.run(deck, folder / "run", ("s21_db", "s12_db", "k_min"))
    print(f"{folder.name}: " + ", ".join(f"{key} {value:.3f}" for key, value in figures.items()))
    return figures


def test_decoupling_holds_gain_behind_supply_lead(tmp_path):
    kept = sp(tmp_path / "record")
    dropped = sp(tmp_path / "no_cdec", drop="XCdec")
    assert kept["s21_db"] >= 16.0 and kept["k_min"] > 1.0
    assert dropped["s21_db"] < kept["s21_db"] - 3.0


def test_ports_beyond_shared_ground_lead(tmp_path):
    # The stated condition of use is ports on the die ground. With both ports beyond a
    # shared ground lead the reverse isolation is lost; this prints by how much.
    kept = sp(tmp_path / "record")
    shared = sp(tmp_path / "shared_ground", bench_edits=[
        ("vport1 in vss", "vport1 in 0"),
        ("vport2 out vss", "vport2 out 0"),
        ("xwirevss vss 0 bondwire l={lead_vss}", "xwirevss vss 0 bondwire l=0.05n"),
    ])
    assert shared["s12_db"] > kept["s12_db"]
