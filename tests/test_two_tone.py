import math
import re
import subprocess
import sys
import time

import numpy as np
import pytest

from dhatura_sizer import ngspice, two_tone
from dhatura_sizer.two_tone import MeasurementError

OHM = two_tone.SOURCE_OHM
EMF_HIGH = 0.02
EMF_LOW = EMF_HIGH * 10 ** (-two_tone.LEVEL_STEP_DB / 20)
PHASES = {270: 0.3, 271: 1.1, 269: 2.0, 272: -0.7}


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def available_dbm(emf):
    return dbm(emf ** 2 / (8 * OHM))


def volts(power_dbm):
    return math.sqrt(2 * OHM * 1e-3 * 10 ** (power_dbm / 10))


# SYNTHETIC RUNS
# Sums of sinusoids on the exact grid, written as wrdata writes them.

def write_run(path, emf, iip3=(5.0, 5.0), gain=20.0, margin=60.0, periods=1, tones=(1.0, 1.0), step=None):
    level = available_dbm(emf)
    fundamental = level + gain
    index = np.arange(two_tone.STEPS + 1)
    tone = lambda number, amplitude: amplitude * np.cos(2 * np.pi * number * index / two_tone.STEPS + PHASES[number])

    output = np.full(len(index), 0.9)  # DC of the output node
    floor = np.zeros(len(index))
    for number, share in zip(two_tone.TONE_BINS, tones):
        output += tone(number, share * volts(fundamental))
        floor += tone(number, 0.1)
    for number, value in zip(two_tone.SIDES.values(), iip3):
        im3 = fundamental - 2 * (value - level)
        output += tone(number, volts(im3))
        floor += tone(number, 0.1 * 10 ** ((im3 - fundamental - margin) / 20))

    seconds = periods * two_tone.PERIOD_S + index * (step or two_tone.STEP_S)
    np.savetxt(path, np.column_stack([seconds, output, floor]), fmt="%.15e", header="time two_tone_out two_tone_floor", comments="")


def write_folder(folder, high=None, low=None, check=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_run(folder / "two_tone_high.txt", EMF_HIGH, **(high or {}))
    write_run(folder / "two_tone_low.txt", EMF_LOW, **(low or {}))
    write_run(folder / "two_tone_check.txt", EMF_LOW, periods=2, **(check or {}))
    return folder


def measure(folder):
    return two_tone.analyse(folder, EMF_HIGH, EMF_LOW)


# CLOSED FORM

def test_cubic_against_closed_form(tmp_path):
    a1, a3 = 10.0, 50.0
    # ngspice takes x^3 as |x|^3, which is even, so the cubic is written as a product.
    deck = "\n".join([
        "two-tone IIP3 of a cubic",
        *two_tone.source_card("in"),
        "rin in 0 50",
        f"bdut out 0 v = {a1} * v(in) + {a3} * v(in) * v(in) * v(in)",
        "rload out 0 50",
        ".control",
        *two_tone.control_lines("out", watched="out", headroom="1.0"),
        ".endc",
        ".end",
    ]) + "\n"
    start = time.perf_counter()
    printed = ngspice.run(deck, tmp_path, ("two_tone_emf_high", "two_tone_emf_low"))
    seconds = time.perf_counter() - start
    result = two_tone.analyse(tmp_path, printed["two_tone_emf_high"], printed["two_tone_emf_low"])

    # The matched input carries half the EMF, so the input amplitude squared at the intercept
    # becomes available power over 2 * 50 ohm.
    closed = dbm((4 / 3) * abs(a1 / a3) / (2 * OHM))
    wrong = result["iip3_dbm"] - result["level_dbm"] + dbm(printed["two_tone_emf_low"] ** 2 / (2 * OHM))
    im3_high_dbc = -2 * (result["iip3_dbm"] - result["level_dbm"] - two_tone.LEVEL_STEP_DB)
    print(f"ngspice {seconds:.2f} s, iip3 measured {result['iip3_dbm']:.3f} dBm, closed form {closed:.3f} dBm, "
          f"with A^2 / (2 * 50) {wrong:.3f} dBm, im3 at the high level {im3_high_dbc:.1f} dBc, "
          f"floor margin {result['floor_margin_db']:.1f} dB")
    assert im3_high_dbc <= -60
    assert result["iip3_dbm"] == pytest.approx(closed, abs=0.2)
    assert wrong - closed == pytest.approx(10 * math.log10(4), abs=0.2)


# LIMITS

@pytest.mark.parametrize("slope, accepted", [(2.6, False), (2.75, True), (3.25, True), (3.4, False)])
def test_slope_limits(tmp_path, slope, accepted):
    # IIP3 held equal at both levels, with the gain compressed or expanded at the high level
    folder = write_folder(tmp_path, high=dict(gain=20.0 + (slope - 3) * two_tone.LEVEL_STEP_DB))
    if accepted:
        result = measure(folder)
        assert result["slope_lower"] == pytest.approx(slope, abs=1e-6)
        assert result["slope_upper"] == pytest.approx(slope, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="slope"):
            measure(folder)


@pytest.mark.parametrize("margin, accepted", [(19.0, False), (21.0, True)])
def test_floor_margin(tmp_path, margin, accepted):
    folder = write_folder(tmp_path, *(dict(margin=margin),) * 3)
    if accepted:
        assert measure(folder)["floor_margin_db"] == pytest.approx(margin, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="floor"):
            measure(folder)


@pytest.mark.parametrize("apart, accepted", [(0.6, False), (0.4, True)])
def test_levels_agree(tmp_path, apart, accepted):
    folder = write_folder(tmp_path, high=dict(iip3=(5.0 + apart,) * 2))
    if accepted:
        assert measure(folder)["iip3_dbm"] == pytest.approx(5.0, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="two levels"):
            measure(folder)


@pytest.mark.parametrize("apart, accepted", [(0.3, False), (0.1, True)])
def test_check_run_agrees(tmp_path, apart, accepted):
    folder = write_folder(tmp_path, check=dict(iip3=(5.0 - apart,) * 2))
    if accepted:
        assert measure(folder)["iip3_dbm"] == pytest.approx(5.0, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="check run"):
            measure(folder)


@pytest.mark.parametrize("iip3, worse", [((3.0, 6.0), "lower"), ((6.0, 3.0), "upper")])
def test_worse_side(tmp_path, iip3, worse):
    folder = write_folder(tmp_path, *(dict(iip3=iip3),) * 3)
    result = measure(folder)
    assert result["iip3_dbm"] == pytest.approx(3.0, abs=1e-6)
    assert result[f"iip3_{worse}_dbm"] == result["iip3_dbm"]
    assert result["gain_db"] == pytest.approx(20.0, abs=1e-6)
    assert result["level_dbm"] == pytest.approx(available_dbm(EMF_LOW), abs=1e-9)
    assert result["level_low_dbm"] == result["level_dbm"]
    assert result["level_high_dbm"] == pytest.approx(available_dbm(EMF_HIGH), abs=1e-9)
    assert result["output_low_dbm"] == pytest.approx(result["level_dbm"] + 20.0, abs=1e-6)


# BROKEN FILES

def test_missing_tone(tmp_path):
    folder = write_folder(tmp_path, low=dict(tones=(1.0, 0.0)))
    with pytest.raises(MeasurementError, match="fundamental is missing"):
        measure(folder)


def test_missing_file(tmp_path):
    folder = write_folder(tmp_path)
    (folder / "two_tone_check.txt").unlink()
    with pytest.raises(MeasurementError, match="two_tone_check.txt"):
        measure(folder)


def test_garbled_line(tmp_path):
    folder = write_folder(tmp_path)
    path = folder / "two_tone_low.txt"
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unparsed line"):
        measure(folder)


def test_row_short(tmp_path):
    folder = write_folder(tmp_path)
    path = folder / "two_tone_high.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(MeasurementError, match=f"{two_tone.STEPS} rows"):
        measure(folder)


@pytest.mark.parametrize("change, reason", [
    (dict(step=two_tone.STEP_S * (1 + 2e-6)), "spacing"),
    (dict(periods=1.5), "whole grid period"),
])
def test_time_grid(tmp_path, change, reason):
    folder = write_folder(tmp_path, low=change)
    with pytest.raises(MeasurementError, match=reason):
        measure(folder)


# COMMAND LINE

def command(folder):
    return subprocess.run([sys.executable, "-m", "dhatura_sizer.two_tone", str(folder)],
                          capture_output=True, text=True, timeout=60)


def test_command_without_log(tmp_path):
    result = command(write_folder(tmp_path))
    assert result.returncode == 1
    assert result.stderr.startswith("two_tone: ") and "run.log" in result.stderr
    assert result.stdout == ""


def test_command_prints_figures(tmp_path):
    folder = write_folder(tmp_path)
    (folder / "run.log").write_text(f"two_tone_emf_high = {EMF_HIGH!r}\ntwo_tone_emf_low = {EMF_LOW!r}\n")
    result = command(folder)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(printed) == {"iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm", "slope_lower", "slope_upper",
                            "floor_margin_db", "level_dbm", "gain_db",
                            *(f"{figure}_{level}_dbm" for figure in ("level", "output", "im3_lower", "im3_upper")
                              for level in ("high", "low"))}
    assert float(printed["iip3_dbm"]) == pytest.approx(5.0, abs=1e-4)
    assert float(printed["slope_upper"]) == pytest.approx(3.0, abs=1e-4)
