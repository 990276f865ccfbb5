import math

import numpy as np
import pytest

from dhatura_sizer import behavioural, handover, ngspice
from project import ROOT, copy_project, make

VIEWS = ROOT / "views"
VALUES = VIEWS / "lna_core.values.csv"
MODEL = VIEWS / "lna_core.va"


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    project = copy_project(tmp_path_factory.mktemp("model"), names=("Makefile", "views"))
    result = make(project, tmp_path_factory.mktemp("home"), "model")
    assert result.returncode == 0, result.stdout + result.stderr
    return project / "build/views/lna_core.osdi"


def broken_copy(tmp_path, old, new):
    project = copy_project(tmp_path / "project", names=("Makefile", "views"))
    text = (project / "views/lna_core.va").read_text()
    assert old in text
    (project / "views/lna_core.va").write_text(text.replace(old, new, 1))
    return project


# THE COMMITTED MODEL

def test_model_is_the_generated_one():
    assert MODEL.read_text() == behavioural.generate(), \
        "views/lna_core.va differs from its generator: run 'python3 -m dhatura_sizer.behavioural'"


def test_model_holds_the_block_at_tt(compiled, tmp_path):
    values, _ = handover.read_values(VALUES)
    found = behavioural.simulate(compiled, tmp_path)
    for row, name in (*behavioural.COMPARED.items(), ("s12", "s12_db"), ("idd", "idd_ma")):
        print(f"{row}: model {found[name]:.3f}, block {values[row]['tt']:.3f}")
    assert behavioural.misses(found, values) == []
    assert found["s12_db"] == pytest.approx(values["s12"]["tt"], abs=0.5)
    # the supply leads take 0.2 ohm of the 1.2 V
    assert found["idd_ma"] == pytest.approx(values["idd"]["tt"], rel=0.005)


def test_check_command_passes_the_model(compiled, tmp_path, capsys):
    assert behavioural.check(compiled, tmp_path) == 0
    assert "s21: model" in capsys.readouterr().out


def test_check_reports_a_failed_bench(compiled, tmp_path, monkeypatch, capsys):
    bench = tmp_path / "model_noise.sp"
    bench.write_text(behavioural.BENCHES["noise"].read_text().replace("print nf_db", "print nf_db_lost"))
    monkeypatch.setitem(behavioural.BENCHES, "noise", bench)
    assert behavioural.check(compiled, tmp_path / "runs") == 1
    captured = capsys.readouterr()
    assert "the noise bench failed" in captured.err and "nf_db" in captured.err
    assert "s21: model" in captured.out


# COMPILING

def test_missing_openvaf_fails(tmp_path):
    project = copy_project(tmp_path / "project", names=("Makefile", "views"))
    result = make(project, tmp_path / "home", "model", "OPENVAF=/nonexistent/openvaf")
    assert result.returncode != 0
    assert not (project / "build/views/lna_core.osdi").exists()


@pytest.mark.parametrize("old, new", [
    ("analog begin", "analog bgin"),
    ("parameter real s21_db      = ", "parameter real s21_db      = 17.6x + "),
])
def test_failed_compile_fails(tmp_path, old, new):
    project = broken_copy(tmp_path, old, new)
    result = make(project, tmp_path / "home", "model")
    assert result.returncode != 0
    assert not (project / "build/views/lna_core.osdi").exists()


@pytest.mark.parametrize("parameter", ["s11_db=3", "nf_db=abc"])
def test_garbled_parameter_on_the_model_line_fails(compiled, tmp_path, monkeypatch, parameter):
    bench = tmp_path / "model_sp.sp"
    text = behavioural.BENCHES["sp"].read_text()
    bench.write_text(text.replace(".model lna_model lna_core_model", f".model lna_model lna_core_model {parameter}"))
    monkeypatch.setitem(behavioural.BENCHES, "sp", bench)
    with pytest.raises(ngspice.SimulationError):
        behavioural.simulate(compiled, tmp_path / "runs")


# COMPARISON

def block_values():
    return {row: {"tt": value} for row, value in (("s21", 17.0), ("s11", -15.0), ("nf", 2.0), ("iip3", -11.0))}


def model_figures(**changes):
    found = {"s21_db": 17.0, "s11_db": -15.0, "nf_db": 2.0, "iip3_dbm": -11.0}
    found.update(changes)
    return found


@pytest.mark.parametrize("name, row", list(behavioural.COMPARED.items()))
@pytest.mark.parametrize("apart, held", [(0.49, True), (-0.49, True), (0.51, False), (-0.51, False)])
def test_tolerance(name, row, apart, held):
    base = model_figures()[row]
    lines = behavioural.misses(model_figures(**{row: base + apart}), block_values())
    assert (lines == []) == held
    if not held:
        assert lines[0].startswith(f"{name} off by {apart:+.2f} dB")


def test_missing_model_figure_fails():
    found = model_figures()
    del found["nf_db"]
    with pytest.raises(handover.HandoverError, match="nf_db"):
        behavioural.misses(found, block_values())


def test_missing_figure_passed_over_where_the_bench_is_reported():
    found = model_figures(s21_db=10.0)
    del found["nf_db"]
    assert behavioural.misses(found, block_values(), missing_ok=True) == [
        "s21 off by -7.00 dB: model 10.00, block 17.00"]


def test_missing_block_figure_fails():
    values = block_values()
    del values["iip3"]
    with pytest.raises(handover.HandoverError, match="iip3"):
        behavioural.misses(model_figures(), values)


# GENERATOR

def test_bandwidth_by_hand():
    # a triangle 1 dB per 100 MHz, peak 20 dB at 5.5 GHz: 3 dB down 300 MHz either side
    frequency = np.arange(4.5e9, 6.55e9, 0.1e9)
    gain = 20 - np.abs(frequency - 5.5e9) / 1e8
    assert behavioural.band(frequency, gain, 5.4e9) == pytest.approx(0.6e9, rel=1e-9)


def test_bandwidth_interpolates_between_points():
    # steps of 2 dB per point: the 3 dB edges lie halfway between the points 2 dB and 4 dB down
    frequency = np.array([5.0, 5.2, 5.4, 5.6, 5.8]) * 1e9
    gain = np.array([16.0, 18.0, 20.0, 18.0, 16.0])
    assert behavioural.band(frequency, gain, 5.4e9) == pytest.approx(0.6e9, rel=1e-9)


def test_frequency_outside_the_band_fails():
    frequency = np.arange(4.5e9, 6.55e9, 0.1e9)
    gain = 20 - np.abs(frequency - 5.5e9) / 1e8
    with pytest.raises(handover.HandoverError, match="outside the 3 dB band"):
        behavioural.band(frequency, gain, 5.0e9)


def test_band_off_the_sweep_fails():
    frequency = np.arange(5.3e9, 5.75e9, 0.1e9)
    gain = 20 - np.abs(frequency - 5.5e9) / 1e8
    with pytest.raises(handover.HandoverError, match="runs off"):
        behavioural.band(frequency, gain, 5.4e9)


def write_inputs(tmp_path, values_edit=None, s2p_edit=None):
    values = VALUES.read_text()
    s2p = (VIEWS / "lna_core_tt.s2p").read_text()
    if values_edit:
        values = values_edit(values)
    if s2p_edit:
        s2p = s2p_edit(s2p)
    (tmp_path / "values.csv").write_text(values)
    (tmp_path / "tt.s2p").write_text(s2p)
    return tmp_path / "values.csv", tmp_path / "tt.s2p"


def replace_value(row, where, new):
    def edit(text):
        lines = text.splitlines()
        for index, line in enumerate(lines):
            fields = line.split(",")
            if fields[:2] == [row, where]:
                fields[2] = new(fields[2])
                lines[index] = ",".join(fields)
                return "\n".join(lines) + "\n"
        raise AssertionError(f"no {row} at {where}")
    return edit


def test_generator_takes_the_committed_inputs(tmp_path):
    values, s2p = write_inputs(tmp_path)
    assert behavioural.generate(values, s2p) == MODEL.read_text()


def test_generator_writes_the_values_at_tt(tmp_path):
    values, _ = handover.read_values(VALUES)
    text = MODEL.read_text()
    for name, row in (("nf_db", "nf"), ("iip3_dbm", "iip3"), ("idd_ma", "idd")):
        line = next(line for line in text.splitlines() if line.split()[2:3] == [name])
        assert float(line.split("=")[1].split()[0]) == values[row]["tt"]


def test_generator_parameters_against_a_hand_calculation():
    # S21 = -5 + 5j at 5.4 GHz: 20 log10(5 sqrt 2) = 16.99 dB at 135 degrees
    comments, frequency, s = handover.read_touchstone(VIEWS / "lna_core_tt.s2p")
    values, _ = handover.read_values(VALUES)
    index = int(np.argmin(np.abs(frequency - 5.4e9)))
    s[index, 1, 0] = -5 + 5j
    values["s21"]["tt"] = 20 * math.log10(5 * math.sqrt(2))
    found = behavioural.parameters(values, frequency, s, 5.4e9)
    assert found["s21_db"] == pytest.approx(16.9897, abs=1e-4)
    assert found["s21_deg"] == pytest.approx(135.0, abs=1e-9)


@pytest.mark.parametrize("edit, message", [
    (dict(values_edit=lambda text: text.replace("value", "valeur", 1)), "first line"),
    (dict(values_edit=replace_value("nf", "tt", lambda value: "2.3x")), "unparsed value"),
    (dict(values_edit=replace_value("iip3", "tt", lambda value: "nan")), "iip3 at tt is nan"),
    (dict(values_edit=lambda text: text.replace(",layout\n", ",schematic\n", 1)), "schematic netlist"),
    (dict(values_edit=lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("idd,tt,"))),
     "no idd at tt"),
    (dict(values_edit=replace_value("s21", "tt", lambda value: repr(float(value) + 0.02))), "not one run"),
    (dict(s2p_edit=lambda text: text.replace("# Hz S RI R 50", "# GHz S MA R 50")), "option line"),
    (dict(s2p_edit=lambda text: text.replace("\n5.400000e+09 ", "\n5.400000e+09 x", 1)), "unparsed line"),
    (dict(s2p_edit=lambda text: text.replace("\n5.400000e+09 ", "\n5.401000e+09 ", 1)), "no point at 5.4 GHz"),
    (dict(s2p_edit=lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("! from"))),
     "naming the run"),
])
def test_garbled_input_fails(tmp_path, edit, message):
    values, s2p = write_inputs(tmp_path, **edit)
    with pytest.raises(handover.HandoverError, match=message):
        behavioural.generate(values, s2p)


def test_values_just_inside_agree(tmp_path):
    values, s2p = write_inputs(tmp_path, values_edit=replace_value("s21", "tt", lambda value: repr(float(value) + 0.009)))
    behavioural.generate(values, s2p)


def test_missing_values_file_fails(tmp_path):
    _, s2p = write_inputs(tmp_path)
    with pytest.raises(handover.HandoverError, match="cannot read"):
        behavioural.generate(tmp_path / "nothing.csv", s2p)


def test_command_fails_on_a_missing_file(tmp_path, capsys):
    assert behavioural.main(["--values", str(tmp_path / "nothing.csv"), "--output", str(tmp_path / "out.va")]) == 1
    assert capsys.readouterr().err.startswith("behavioural: cannot read")
    assert not (tmp_path / "out.va").exists()
