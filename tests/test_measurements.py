import math

import numpy as np
import pytest

from dhatura_sizer import ngspice, startup, two_tone
from dhatura_sizer.lna import compare
from project import ROOT

BENCHES = ROOT / "benches/lna_core"


# ONE METHOD FOR THE COMPARISON AND THE BENCHES

def test_noise_bench_takes_the_comparisons_method():
    lines = [line.strip() for line in (BENCHES / "noise.sp").read_text().splitlines()]
    assert compare.NF_LINE in lines
    assert "rsource emf in 50 noisy=0" in lines and "rload out vss 50 noisy=0" in lines


def test_ip3_bench_is_the_generated_one():
    assert (BENCHES / "ip3.sp").read_text() == two_tone.bench_text(), \
        "benches/lna_core/ip3.sp differs from its generator: run 'python3 -m dhatura_sizer.two_tone --write-bench benches/lna_core/ip3.sp'"


def test_model_ip3_bench_is_the_generated_one():
    assert (BENCHES / "model_ip3.sp").read_text() == two_tone.model_bench_text(), \
        "benches/lna_core/model_ip3.sp differs from its generator: run " \
        "'python3 -m dhatura_sizer.two_tone --write-model-bench benches/lna_core/model_ip3.sp'"


def test_model_noise_bench_takes_the_comparisons_method():
    lines = [line.strip() for line in (BENCHES / "model_noise.sp").read_text().splitlines()]
    assert compare.NF_LINE in lines
    assert "rsource emf in 50 noisy=0" in lines and "rload out vss 50 noisy=0" in lines


# START-UP

def control_lines():
    text = (BENCHES / "startup.sp").read_text()
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def test_startup_bench_ramps_as_the_measurement_assumes():
    assert "vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})" in (BENCHES / "startup.sp").read_text()
    assert startup.RAMP_S == 1e-6


def test_startup_against_an_rc_in_closed_form(tmp_path):
    """After the ramp the current of a series RC decays as exp(-t / RC). With its value at the end of
    the ramp equal to the DC current of a resistor beside it, it falls to 2% of that DC current after
    ln(50) time constants."""
    resistance, capacitance, vdd = 1e3, 100e-12, 1.2
    tau = resistance * capacitance
    slope = vdd / startup.RAMP_S
    at_end = capacitance * slope * (1 - math.exp(-startup.RAMP_S / tau))
    dc_resistance = vdd / at_end
    deck = "\n".join([
        "series RC beside a resistor, behind the start-up bench's supply ramp",
        f".param vdd={vdd}",
        "vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})",
        f"rdc supply 0 {dc_resistance}",
        f"rseries supply mid {resistance}",
        f"cseries mid 0 {capacitance}",
        control_lines(),
        ".end"]) + "\n"
    ngspice.run(deck, tmp_path)
    settle = startup.measure(tmp_path)
    print(f"settle {settle * 1e9:.2f} ns, closed form {tau * math.log(50) * 1e9:.2f} ns")
    assert settle == pytest.approx(tau * math.log(50), rel=0.01)


def decay(time, dc, excess, tau):
    return dc * (1 + excess * np.exp(-(time - startup.RAMP_S) / tau))


TIME = np.linspace(0, 6e-6, 6001)


@pytest.mark.parametrize("excess", [0.021, 0.0199])
def test_band_just_past_and_just_inside(excess):
    # a step at the end of the ramp that decays from excess times the DC current
    current = np.where(TIME < startup.RAMP_S, 0.0, decay(TIME, 5e-3, excess, 50e-9))
    settle = startup.settle_time(TIME, current, 5e-3)
    if excess > startup.BAND:
        assert settle == pytest.approx(50e-9 * math.log(excess / startup.BAND), rel=0.02)
    else:
        assert settle == 0.0


def test_current_that_never_settles_fails():
    current = np.where(TIME < startup.RAMP_S, 0.0, decay(TIME, 5e-3, 1.0, 5e-6))
    with pytest.raises(startup.MeasurementError, match="never settles"):
        startup.settle_time(TIME, current, 5e-3)


@pytest.mark.parametrize("dc", [0.0, -1e-3, math.nan])
def test_bad_dc_current_fails(dc):
    with pytest.raises(startup.MeasurementError, match="DC supply current"):
        startup.settle_time(TIME, np.full_like(TIME, 5e-3), dc)


def test_window_that_ends_before_the_ramp_fails():
    with pytest.raises(startup.MeasurementError, match="before the ramp ends"):
        startup.settle_time(TIME[:500], np.full(500, 5e-3), 5e-3)


def write_run(folder, dc_line="startup_idd_dc = 5e-3", rows=None):
    (folder / "run.log").write_text(f"Circuit: start-up\n{dc_line}\n")
    rows = rows if rows is not None else [f" {t:.9e}  {5e-3:.9e}" for t in TIME]
    (folder / startup.FILE).write_text(f" time  {startup.COLUMN}\n" + "\n".join(rows) + "\n")


def test_measure_reads_a_run(tmp_path):
    write_run(tmp_path)
    assert startup.measure(tmp_path) == 0.0


@pytest.mark.parametrize("case", ["no dc line", "garbled dc", "garbled row", "no file"])
def test_broken_run_fails(tmp_path, case):
    if case == "no dc line":
        write_run(tmp_path, dc_line="")
    elif case == "garbled dc":
        write_run(tmp_path, dc_line="startup_idd_dc = five")
    elif case == "garbled row":
        write_run(tmp_path, rows=[" 0.0 5e-3", " 1e-9 five"])
    else:
        write_run(tmp_path)
        (tmp_path / startup.FILE).unlink()
    with pytest.raises(startup.MeasurementError):
        startup.measure(tmp_path)


def test_command_line_fails_with_a_message(tmp_path, capsys):
    assert startup.main([str(tmp_path)]) == 1
    assert "startup:" in capsys.readouterr().err
    write_run(tmp_path)
    assert startup.main([str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip() == "settle_us = 0"
