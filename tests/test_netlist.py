import math
import tomllib
from pathlib import Path

import pytest

from project import copy_project, make

ROOT = Path(__file__).resolve().parents[1]
NETLIST = "netlist/lna_core.spice"
BUILT = "build/netlist/lna_core.spice"
SIZES = "design/lna_core.sizes.tcl"
PORTS = ["RFIN", "S1", "D1", "S2", "D2", "RFOUT", "VDD", "VSS"]
KIT_DEVICES = {"sg13_lv_nmos", "rppd", "cap_cmim"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def make_netlist(project, home, *options):
    return make(project, home, *options, "netlist")


def number(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def parse(path):
    lines = path.read_text().splitlines()
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    subckt, devices = None, {}
    for line in joined:
        words = line.split()
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            subckt = words[1:]
        elif words[0].lower() == ".ends":
            continue
        elif words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices[words[0]] = {"model": nodes[-1], "nodes": nodes[:-1], "parameters": parameters}
        else:
            raise AssertionError(f"{path}: unparsed line: {line}")
    return lines, subckt, devices


@pytest.fixture(scope="session")
def export(tmp_path_factory):
    project = copy_project(tmp_path_factory.mktemp("project"))
    result = make_netlist(project, tmp_path_factory.mktemp("home"))
    assert result.returncode == 0, result.stdout + result.stderr
    return project / BUILT


@pytest.fixture(scope="session")
def record():
    with open(ROOT / "design/lna_core.sizing.toml", "rb") as handle:
        return tomllib.load(handle)


# EXPORT

def test_first_line_says_generated(export):
    first = export.read_text().splitlines()[0]
    assert "Generated" in first and "xschem/lna_core.sch" in first and "make netlist" in first


def test_subckt_port_order(export):
    _, subckt, _ = parse(export)
    assert subckt == ["lna_core", *PORTS]


def test_committed_netlist_is_current(export):
    assert (ROOT / NETLIST).read_text() == export.read_text(), "run 'make views' and commit the result"


# SIZES

def test_devices_carry_record_sizes(export, record):
    _, _, devices = parse(export)
    expected = {}
    for name, mos in record["mos"].items():
        width = mos["finger_width_um"] * mos["fingers"] * 1e-6
        sizes = {"w": width, "l": mos["length_um"] * 1e-6, "ng": mos["fingers"], "m": 1}
        expected["X" + name] = (mos["model"], sizes)
    for name, res in record["res"].items():
        sizes = {"w": res["width_um"] * 1e-6, "l": res["length_um"] * 1e-6, "b": 0, "m": 1}
        expected["X" + name] = (res["model"], sizes)
    for name, cap in record["cap"].items():
        sizes = {"w": cap["width_um"] * 1e-6, "l": cap["length_um"] * 1e-6, "m": cap["count"]}
        expected["X" + name] = (cap["model"], sizes)

    assert sorted(devices) == sorted(expected)
    for name, (model, sizes) in expected.items():
        device = devices[name]
        assert device["model"] == model, name
        for key, value in sizes.items():
            assert key in device["parameters"], f"{name}: no {key}="
            assert math.isclose(number(device["parameters"][key]), value, rel_tol=1e-9), f"{name}: {key}"


def test_no_multiplier_on_own_subcircuits(export):
    _, _, devices = parse(export)
    for name, device in devices.items():
        if device["model"] not in KIT_DEVICES:
            assert "m" not in device["parameters"], f"{name} of {device['model']} carries m="


# BROKEN SIZES
# '-o sizes' keeps make from writing a fresh sizes file over the broken one.

def test_garbled_sizes_fail(tmp_path):
    project = copy_project(tmp_path / "project")
    sizes = project / SIZES
    text = sizes.read_text()
    garbled = text.replace("\nset ", "\nset {", 1)
    assert garbled != text
    sizes.write_text(garbled)
    result = make_netlist(project, tmp_path / "home", "-o", "sizes")
    assert result.returncode != 0
    assert f"{SIZES}:" in result.stderr
    assert not (project / BUILT).exists()


def test_missing_sizes_fail(tmp_path):
    project = copy_project(tmp_path / "project")
    (project / SIZES).unlink()
    result = make_netlist(project, tmp_path / "home", "-o", "sizes")
    assert result.returncode != 0
    assert f"{SIZES}:" in result.stderr
    assert not (project / BUILT).exists()
