import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dhatura_sizer import ngspice, two_tone
from dhatura_sizer.two_tone import MIXER, MeasurementError

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches/mixer_core/ip3.sp"
CUBIC = ROOT / "tests/cases/mixer_ip3_cubic.sp"

OHM = two_tone.SOURCE_OHM
EMF_HIGH = 0.21
EMF_LOW = EMF_HIGH * 10 ** (-two_tone.LEVEL_STEP_DB / 20)
LOWER, UPPER = MIXER.sides["lower"], MIXER.sides["upper"]
PHASES = {5: 0.3, 6: 1.1, 4: 2.0, 7: -0.7}
FEEDTHROUGH = {265: 0.02, 270: 0.05, 271: 0.05, 535: 0.01}  # LO, RF and their sum in the IF


def dbm(watts):
    return 10 * math.log10(watts / 1e-3)


def available_dbm(emf):
    return dbm(emf ** 2 / (8 * OHM))


def volts(power_dbm):
    return math.sqrt(2 * OHM * 1e-3 * 10 ** (power_dbm / 10))


# SYNTHETIC RUNS
# Sums of tones on the 20 MHz grid of the mixer, written as wrdata writes them.

def write_run(path, emf, iip3=(5.0, 5.0), gain=4.0, margin=60.0, periods=1, step=None, offset=0.0):
    level = available_dbm(emf)
    fundamental = level + gain
    index = np.arange(MIXER.steps + 1)

    def tone(number, amplitude):
        return amplitude * np.cos(2 * np.pi * (number + offset) * index / MIXER.steps + PHASES.get(number, 0.5))

    output = np.full(len(index), 0.01)
    floor = np.zeros(len(index))
    for number, amplitude in FEEDTHROUGH.items():
        output += tone(number, amplitude)
    for number in MIXER.read_bins:
        output += tone(number, volts(fundamental))
        floor += tone(number, 0.1)
    for number, value in zip((LOWER, UPPER), iip3):
        im3 = fundamental - 2 * (value - level)
        output += tone(number, volts(im3))
        floor += tone(number, 0.1 * 10 ** ((im3 - fundamental - margin) / 20))

    seconds = periods * MIXER.period_s + index * (step or MIXER.step_s)
    np.savetxt(path, np.column_stack([seconds, output, floor]), fmt="%.15e",
               header="time two_tone_out two_tone_floor", comments="")


def write_folder(folder, high=None, low=None, check=None):
    folder.mkdir(parents=True, exist_ok=True)
    write_run(folder / "two_tone_high.txt", EMF_HIGH, **(high or {}))
    write_run(folder / "two_tone_low.txt", EMF_LOW, **(low or {}))
    write_run(folder / "two_tone_check.txt", EMF_LOW, periods=2, **(check or {}))
    return folder


def measure(folder):
    return two_tone.analyse(folder, EMF_HIGH, EMF_LOW, grid=MIXER)


# HAND FIGURE

def test_cubic_multiplier_against_hand_figure(tmp_path):
    a1, a3 = 1.0, -1.0
    bench = BENCH.read_text().splitlines()
    deck = CUBIC.read_text() + "\n".join(bench[1:]) + "\n"
    printed = ngspice.run(deck, tmp_path, ("two_tone_emf_high", "two_tone_emf_low"))
    result = two_tone.analyse(tmp_path, printed["two_tone_emf_high"], printed["two_tone_emf_low"], grid=MIXER)

    # Level rule: X carries half the EMF, so an envelope of two tones at X of 0.35 times VB (0.6 V)
    # takes an EMF of 0.35 * 0.6 / (2 * 0.5) = 0.21 V per tone.
    assert printed["two_tone_emf_high"] == pytest.approx(0.21, rel=1e-4)

    # Hand figure: the LO moves the tones and their IM3 alike, so the intercept is that of y = a1 x + a3 x^3
    # at X, an amplitude per tone of sqrt(4/3 * |a1 / a3|). The EMF at the intercept is twice that, and its
    # available power emf^2 / (8 * 50) is the amplitude at X squared over 2 * 50 ohm: +11.25 dBm.
    hand = dbm((4 / 3) * abs(a1 / a3) / (2 * OHM))
    # Gain: 3 y times a 1 V LO puts 1.5 x at each IF tone, over half the EMF, so +3.52 dB.
    print(f"iip3 {result['iip3_dbm']:.3f} dBm against {hand:.3f} dBm by hand, gain {result['gain_db']:.3f} dB, "
          f"floor margin {result['floor_margin_db']:.1f} dB")
    assert result["iip3_dbm"] == pytest.approx(hand, abs=0.2)
    assert result["gain_db"] == pytest.approx(20 * math.log10(1.5), abs=0.1)
    for side in ("lower", "upper"):
        assert result[f"slope_{side}"] == pytest.approx(3.0, abs=0.05)


# LIMITS

@pytest.mark.parametrize("slope, accepted", [(2.68, False), (2.72, True), (3.28, True), (3.32, False)])
def test_slope_limits(tmp_path, slope, accepted):
    # IIP3 held equal at both levels, with the gain compressed or expanded at the high level
    folder = write_folder(tmp_path, high=dict(gain=4.0 + (slope - 3) * two_tone.LEVEL_STEP_DB))
    if accepted:
        result = measure(folder)
        assert result["slope_lower"] == pytest.approx(slope, abs=1e-6)
        assert result["slope_upper"] == pytest.approx(slope, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="slope"):
            measure(folder)


@pytest.mark.parametrize("margin, accepted", [(19.9, False), (20.1, True)])
def test_floor_margin(tmp_path, margin, accepted):
    folder = write_folder(tmp_path, check=dict(margin=margin))
    if accepted:
        assert measure(folder)["floor_margin_db"] == pytest.approx(margin, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="floor"):
            measure(folder)


@pytest.mark.parametrize("apart, accepted", [(0.55, False), (0.45, True)])
def test_levels_agree(tmp_path, apart, accepted):
    folder = write_folder(tmp_path, high=dict(iip3=(5.0 - apart,) * 2))
    if accepted:
        assert measure(folder)["iip3_dbm"] == pytest.approx(5.0, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="two levels"):
            measure(folder)


@pytest.mark.parametrize("apart, accepted", [(0.25, False), (0.15, True)])
def test_check_run_agrees(tmp_path, apart, accepted):
    folder = write_folder(tmp_path, check=dict(iip3=(5.0 + apart,) * 2))
    if accepted:
        assert measure(folder)["iip3_dbm"] == pytest.approx(5.0, abs=1e-6)
    else:
        with pytest.raises(MeasurementError, match="check run"):
            measure(folder)


@pytest.mark.parametrize("iip3, worse", [((4.0, 7.5), "lower"), ((7.5, 4.0), "upper")])
def test_worse_side(tmp_path, iip3, worse):
    folder = write_folder(tmp_path, *(dict(iip3=iip3),) * 3)
    result = measure(folder)
    assert result["iip3_dbm"] == pytest.approx(4.0, abs=1e-6)
    assert result[f"iip3_{worse}_dbm"] == result["iip3_dbm"]
    assert result["gain_db"] == pytest.approx(4.0, abs=1e-6)
    assert result["level_high_dbm"] == pytest.approx(available_dbm(EMF_HIGH), abs=1e-9)
    assert result[f"im3_{worse}_low_dbm"] == pytest.approx(available_dbm(EMF_LOW) + 4.0 - 2 * (4.0 - available_dbm(EMF_LOW)),
                                                           abs=1e-6)


# BROKEN RUNS

def test_failed_transient(tmp_path):
    folder = write_folder(tmp_path)
    (folder / "two_tone_high.txt").unlink()
    with pytest.raises(MeasurementError, match="two_tone_high.txt"):
        measure(folder)


def test_unparsed_line(tmp_path):
    folder = write_folder(tmp_path)
    path = folder / "two_tone_check.txt"
    lines = path.read_text().splitlines()
    lines[2000] = lines[2000].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="unparsed line"):
        measure(folder)


def test_header_only(tmp_path):
    folder = write_folder(tmp_path)
    (folder / "two_tone_low.txt").write_text("time two_tone_out two_tone_floor\n")
    with pytest.raises(MeasurementError, match="two_tone_low.txt"):
        measure(folder)


def test_window_short(tmp_path):
    folder = write_folder(tmp_path)
    path = folder / "two_tone_low.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:MIXER.steps // 2 + 2]) + "\n")
    with pytest.raises(MeasurementError, match=f"{MIXER.steps + 1} expected"):
        measure(folder)


@pytest.mark.parametrize("change, reason", [
    (dict(step=MIXER.step_s * (1 + 2e-6)), "spacing"),
    (dict(periods=1.5), "whole grid period"),
    (dict(offset=0.5), "fundamentals differ|slope"),
])
def test_window_off_the_grid(tmp_path, change, reason):
    # With offset, every tone lies half a bin off the grid and leaks into its neighbours.
    folder = write_folder(tmp_path, low=change)
    with pytest.raises(MeasurementError, match=reason):
        measure(folder)


# BENCH AND COMMAND LINE

def test_committed_bench_is_the_generated_one():
    assert BENCH.read_text() == two_tone.mixer_bench_text(), \
        "benches/mixer_core/ip3.sp differs from its generator: run " \
        "'python3 -m dhatura_sizer.two_tone --grid mixer --write-bench benches/mixer_core/ip3.sp'"


def command(*arguments):
    return subprocess.run([sys.executable, "-m", "dhatura_sizer.two_tone", *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def test_command_prints_the_names_of_the_lna(tmp_path):
    folder = write_folder(tmp_path)
    (folder / "run.log").write_text(f"two_tone_emf_high = {EMF_HIGH!r}\ntwo_tone_emf_low = {EMF_LOW!r}\n")
    result = command("--grid", "mixer", folder)
    assert result.returncode == 0, result.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(printed) == {"iip3_dbm", "iip3_lower_dbm", "iip3_upper_dbm", "slope_lower", "slope_upper",
                            "floor_margin_db", "level_dbm", "gain_db",
                            *(f"{figure}_{level}_dbm" for figure in ("level", "output", "im3_lower", "im3_upper")
                              for level in ("high", "low"))}
    assert float(printed["iip3_dbm"]) == pytest.approx(5.0, abs=1e-4)

    # The same runs read on the lna grid have the wrong length.
    result = command(folder)
    assert result.returncode == 1 and "rows" in result.stderr


def test_command_without_levels(tmp_path):
    folder = write_folder(tmp_path)
    (folder / "run.log").write_text(f"two_tone_emf_high = {EMF_HIGH!r}\n")
    result = command("--grid", "mixer", folder)
    assert result.returncode == 1
    assert "two_tone_emf_low" in result.stderr and result.stdout == ""


def test_no_model_bench_of_the_mixer(tmp_path):
    result = command("--grid", "mixer", "--write-model-bench", tmp_path / "model.sp")
    assert result.returncode == 2 and not (tmp_path / "model.sp").exists()
