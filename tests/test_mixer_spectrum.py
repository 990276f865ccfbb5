import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dhatura_sizer import ngspice
from dhatura_sizer.mixer import spectrum
from dhatura_sizer.two_tone import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/mixer_core/conversion.sp"
MULTIPLIER = ROOT / "tests/cases/mixer_multiplier.sp"

STEP_S = 1e-12
START_S = 1e-7
EMF_V = 0.01
GHZ = 1e9 / spectrum.GRID_HZ  # grid bins per GHz


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def tone(bin_number, amplitude, rows, steps):
    phase = 0.2 + 0.37 * bin_number  # the same in every column, so that IFP and IFN subtract exactly
    return amplitude * np.cos(2 * np.pi * bin_number * np.arange(rows) / steps + phase)


# SYNTHETIC WINDOWS
# Sums of tones on the 100 MHz grid, written as wrdata writes them; tones are {multiple of 100 MHz: volts}.

def write_window(folder, emf=None, resistor=None, if_p=None, if_n=None, periods=1, steps=None, span_error=0.0,
                 jitter=0.0, drift=0.0):
    folder.mkdir(parents=True, exist_ok=True)
    steps = steps or round(periods * spectrum.PERIOD_S / STEP_S)
    step = (periods * spectrum.PERIOD_S + span_error) / steps
    rows = steps + 1
    period_steps = steps / periods

    def column(tones, offset=0.0):
        values = np.full(rows, offset)
        for number, amplitude in tones.items():
            values += tone(number, amplitude, rows, period_steps)
        return values

    time = START_S + np.arange(rows) * step
    ramp = drift * np.arange(rows) / steps
    time[rows // 2] += jitter * step
    table = np.column_stack([
        time,
        column(emf if emf is not None else {spectrum.RF_BIN: EMF_V}),
        column(resistor if resistor is not None else {spectrum.RF_BIN: 0.7 * EMF_V, spectrum.LO_BIN: 1e-4}),
        column(if_p if if_p is not None else {spectrum.IF_BIN: 0.006, 2 * spectrum.LO_BIN: 0.02}, 0.01) + ramp,
        column(if_n if if_n is not None else {spectrum.IF_BIN: -0.004, 2 * spectrum.LO_BIN: 0.02}),
    ])
    path = folder / spectrum.SAMPLES
    np.savetxt(path, table, fmt="%.15e", header="time rf_emf rf_vr if_p if_n", comments="")
    return path


def gain_db(if_v, emf_v=EMF_V):
    return 20 * math.log10(if_v / (emf_v / 2))


def leak_dbm(volts):
    return dbm(volts ** 2 / (2 * 50))


# HAND FIGURE
# The multiplier's figures: gain 1.5 and -30 dBm, worked out in its deck.

def test_multiplier_against_hand_figures(tmp_path):
    text = BENCH.read_text()
    control = text[text.index(".control"):text.index(".endc") + len(".endc")]
    deck = MULTIPLIER.read_text() + "\n" + control + "\n.end\n"
    ngspice.run(deck, tmp_path)
    result = spectrum.analyse(tmp_path)
    hand = dict(conv_gain_db=20 * math.log10(1.5), lo_leak_dbm=dbm(0.01 ** 2 / (2 * 50)))
    print(f"measured {result}, by hand {hand}")
    assert result["conv_gain_db"] == pytest.approx(hand["conv_gain_db"], abs=0.1)
    assert result["lo_leak_dbm"] == pytest.approx(hand["lo_leak_dbm"], abs=0.1)


def test_differential_amplitude(tmp_path):
    write_window(tmp_path, if_p={spectrum.IF_BIN: 0.006}, if_n={spectrum.IF_BIN: -0.004})
    assert spectrum.analyse(tmp_path)["conv_gain_db"] == pytest.approx(gain_db(0.010), abs=1e-6)


def test_common_mode_is_no_conversion(tmp_path):
    write_window(tmp_path, if_p={spectrum.IF_BIN: 0.005}, if_n={spectrum.IF_BIN: 0.005})
    with pytest.raises(MeasurementError, match="no IF tone"):
        spectrum.analyse(tmp_path)


def test_two_periods_read_as_one(tmp_path):
    write_window(tmp_path, periods=2)
    result = spectrum.analyse(tmp_path)
    assert result["conv_gain_db"] == pytest.approx(gain_db(0.010), abs=1e-6)
    assert result["lo_leak_dbm"] == pytest.approx(leak_dbm(1e-4), abs=1e-6)


# BINS
# Unequal tones beside the measured one, in both orders.

@pytest.mark.parametrize("wanted, other", [(0.004, 0.009), (0.009, 0.004)])
def test_if_bin(tmp_path, wanted, other):
    write_window(tmp_path, if_p={spectrum.IF_BIN: wanted / 2, 2 * spectrum.IF_BIN: other / 2},
                 if_n={spectrum.IF_BIN: -wanted / 2, 2 * spectrum.IF_BIN: -other / 2})
    assert spectrum.analyse(tmp_path)["conv_gain_db"] == pytest.approx(gain_db(wanted), abs=1e-6)


@pytest.mark.parametrize("wanted, other", [(1e-4, 3e-3), (3e-3, 1e-4)])
def test_leak_bin(tmp_path, wanted, other):
    write_window(tmp_path, resistor={spectrum.LO_BIN: wanted, spectrum.RF_BIN: other})
    assert spectrum.analyse(tmp_path)["lo_leak_dbm"] == pytest.approx(leak_dbm(wanted), abs=1e-6)


@pytest.mark.parametrize("rf, lo, accepted", [(EMF_V, 0.005 * EMF_V, True), (0.005 * EMF_V, EMF_V, False)])
def test_rf_bin(tmp_path, rf, lo, accepted):
    write_window(tmp_path, emf={spectrum.RF_BIN: rf, spectrum.LO_BIN: lo}, if_p={spectrum.IF_BIN: 0.01}, if_n={})
    if accepted:
        assert spectrum.analyse(tmp_path)["conv_gain_db"] == pytest.approx(gain_db(0.01, rf), abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="outside"):
            spectrum.analyse(tmp_path)


# LIMITS

@pytest.mark.parametrize("share, accepted", [(0.009, True), (0.011, False)])
def test_source_purity(tmp_path, share, accepted):
    write_window(tmp_path, emf={spectrum.RF_BIN: EMF_V, 3: share * EMF_V})
    if accepted:
        spectrum.analyse(tmp_path)
    else:
        with pytest.raises(MeasurementError, match="outside"):
            spectrum.analyse(tmp_path)


@pytest.mark.parametrize("error, accepted", [(0.5e-3, True), (2e-3, False), (-2e-3, False), (3.0, False), (5000.0, False)])
def test_window_on_grid(tmp_path, error, accepted):
    write_window(tmp_path, span_error=error * STEP_S)
    if accepted:
        spectrum.analyse(tmp_path)
    else:
        with pytest.raises(MeasurementError, match="whole number"):
            spectrum.analyse(tmp_path)


@pytest.mark.parametrize("jitter, accepted", [(0.5e-6, True), (2e-6, False)])
def test_uniform_step(tmp_path, jitter, accepted):
    write_window(tmp_path, jitter=jitter)
    if accepted:
        spectrum.analyse(tmp_path)
    else:
        with pytest.raises(MeasurementError, match="spacing"):
            spectrum.analyse(tmp_path)


@pytest.mark.parametrize("extra, accepted", [(0, True), (-1, False)])
def test_points_per_rf_cycle(tmp_path, extra, accepted):
    write_window(tmp_path, steps=spectrum.POINTS_PER_RF_CYCLE * spectrum.RF_BIN + extra)
    if accepted:
        spectrum.analyse(tmp_path)
    else:
        with pytest.raises(MeasurementError, match="fewer than"):
            spectrum.analyse(tmp_path)


@pytest.mark.parametrize("column", ["emf", "resistor", "if_p"])
@pytest.mark.parametrize("amplitude, accepted", [(1.1 * spectrum.TONE_MIN_V, True), (0.9 * spectrum.TONE_MIN_V, False)])
def test_tone_floor(tmp_path, column, amplitude, accepted):
    tones = dict(emf={spectrum.RF_BIN: amplitude}, resistor={spectrum.LO_BIN: amplitude},
                 if_p={spectrum.IF_BIN: amplitude})
    write_window(tmp_path, **{column: tones[column]}, **({"if_n": {}} if column == "if_p" else {}))
    if accepted:
        spectrum.analyse(tmp_path)
    else:
        with pytest.raises(MeasurementError, match="no "):
            spectrum.analyse(tmp_path)


@pytest.mark.parametrize("share, accepted", [(0.009, True), (0.011, False), (-0.011, False)])
def test_settled(tmp_path, share, accepted):
    # a ramp on IFP only, as a share of the 10 mV differential IF
    write_window(tmp_path, drift=share * 0.010)
    if accepted:
        spectrum.analyse(tmp_path)
    else:
        with pytest.raises(MeasurementError, match="not settled"):
            spectrum.analyse(tmp_path)


# GARBLED AND MISSING INPUT

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        spectrum.analyse(tmp_path)


@pytest.mark.parametrize("word", ["abc", "nan", "1.0e-3x"])
def test_unparsed_value(tmp_path, word):
    path = write_window(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[500].split()
    fields[3] = word
    lines[500] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        spectrum.analyse(tmp_path)


def test_short_line(tmp_path):
    path = write_window(tmp_path)
    lines = path.read_text().splitlines()
    lines[700] = " ".join(lines[700].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="values for 5 columns"):
        spectrum.analyse(tmp_path)


def test_missing_column(tmp_path):
    path = write_window(tmp_path)
    path.write_text(path.read_text().replace("rf_vr", "rf_vx", 1))
    with pytest.raises(MeasurementError, match="no column rf_vr"):
        spectrum.analyse(tmp_path)


@pytest.mark.parametrize("rows", [0, 1, 2])
def test_too_few_samples(tmp_path, rows):
    path = write_window(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:rows + 1]) + "\n")
    with pytest.raises(MeasurementError):
        spectrum.analyse(tmp_path)


# COMMAND LINE

def run_module(folder, environment=None):
    environment = dict(environment or os.environ, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "dhatura_sizer.mixer.spectrum", *([str(folder)] if folder else [])],
                          capture_output=True, text=True, env=environment, cwd=ROOT, timeout=60)


def test_command_prints_figures(tmp_path):
    write_window(tmp_path)
    result = run_module(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = ngspice.figures(result.stdout, "spectrum", ("conv_gain_db", "lo_leak_dbm"))
    assert printed["conv_gain_db"] == pytest.approx(gain_db(0.010), abs=1e-5)
    assert printed["lo_leak_dbm"] == pytest.approx(leak_dbm(1e-4), abs=1e-5)
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in result.stdout.splitlines())


def test_command_reads_signoff_dir(tmp_path):
    write_window(tmp_path)
    result = run_module(None, dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    assert "conv_gain_db = " in result.stdout


def test_command_fails_without_samples(tmp_path):
    result = run_module(tmp_path)
    assert result.returncode == 1
    assert spectrum.SAMPLES in result.stderr
    assert result.stdout == ""
