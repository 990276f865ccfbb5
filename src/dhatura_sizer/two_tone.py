import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice

# GRID AND TONES

GRID_HZ = 20e6
TONE_BINS = (270, 271)  # f1 = 5.40 GHz, f2 = 5.42 GHz
SIDES = {"lower": 269, "upper": 272}  # 2 f1 - f2, 2 f2 - f1
POINTS = 128  # per period of the upper tone
STEPS = math.ceil(POINTS * TONE_BINS[1])  # per grid period
PERIOD_S = 1 / GRID_HZ
STEP_S = PERIOD_S / STEPS
F1_HZ = TONE_BINS[0] * GRID_HZ
F2_HZ = TONE_BINS[1] * GRID_HZ

# LEVELS

SOURCE_OHM = 50.0
LEVEL_STEP_DB = 5.0
KNEE_V = 0.3
ENVELOPE_SHARE = 0.9  # of a quarter of the headroom

# LIMITS

SLOPE = 3.0
SLOPE_TOLERANCE = 0.3
FLOOR_MARGIN_DB = 20.0
LEVELS_AGREE_DB = 0.5
CHECK_AGREE_DB = 0.2
TONE_MIN_V = 1e-9
TONES_AGREE_DB = 3.0

# SOLVER TOLERANCES

# The IM3 of the lower level lies near -80 dBc, where Newton's default reltol of 1e-3 moved the IIP3
# of the extracted netlist by 0.5 dB. The two levels run at reltol 1e-6 and the check run at 1e-5.
# trtol is set far up so that the truncation error never shortens the fixed step: tighter reltol
# alone took the steps off the grid and raised the floor to within 10 dB of the IM3.
LEVEL_TOLERANCES = {"reltol": 1e-6, "abstol": 1e-14, "vntol": 1e-8, "trtol": 1e6}
CHECK_TOLERANCES = {"reltol": 1e-5, "abstol": 1e-13, "vntol": 1e-7, "trtol": 1e6}

RUNS = {"high": "two_tone_high.txt", "low": "two_tone_low.txt", "check": "two_tone_check.txt"}
OUTPUT_COLUMN = "two_tone_out"
FLOOR_COLUMN = "two_tone_floor"
ECHOED = re.compile(r"^\s*two_tone_emf_(high|low)\s*=\s*(\S+)\s*$", re.MULTILINE)


class MeasurementError(Exception):
    pass


def _number(value):
    # Written in full, never with %g. A step rounded to six digits leaves the window 0.46 ppm short,
    # and the tones then leak into the IM3 bins at about -75 dBc.
    return repr(float(value))


# DECK TEXT

def source_card(node_in, ground="0"):
    """Two tones in series behind 50 ohm into node_in, and a linear path that shows the numerical floor,
    both returned to ground."""
    ohm = _number(SOURCE_OHM)
    return [
        f"vtone1 emf tmid dc 0 ac 1 sin(0 1m {_number(F1_HZ)})",
        f"vtone2 tmid {ground} dc 0 sin(0 1m {_number(F2_HZ)})",
        f"rsource emf {node_in} {ohm}",
        f"vfloor1 femf fmid dc 0 sin(0 1m {_number(F1_HZ)})",
        f"vfloor2 fmid {ground} dc 0 sin(0 1m {_number(F2_HZ)})",
        f"rfloorsource femf fin {ohm}",
        f"rfloorterm fin {ground} {ohm}",
        f"bfloor fout {ground} v = 10 * v(fin, {ground}) + 0 * v(fin, {ground}) * v(fin, {ground}) * v(fin, {ground})"
        if ground != "0" else "bfloor fout 0 v = 10 * v(fin) + 0 * v(fin) * v(fin) * v(fin)",
        f"rfloorload fout {ground} {ohm}",
    ]


def _voltage(node, ground):
    return f"v({node})" if ground == "0" else f"(v({node}) - v({ground}))"


def _window(name, level, node_out, first_period, ground):
    start = first_period / GRID_HZ
    stop = (first_period + 1) / GRID_HZ
    lines = []
    for source, frequency in (("vtone1", F1_HZ), ("vtone2", F2_HZ), ("vfloor1", F1_HZ), ("vfloor2", F2_HZ)):
        lines.append(f"alter @{source}[sin] = [ 0 ${level} {_number(frequency)} ]")
    lines += [
        f"tran {_number(STEP_S)} {_number(stop)} {_number(start)} {_number(STEP_S)}",
        f"let {OUTPUT_COLUMN} = {_voltage(node_out, ground)}",
        f"let {FLOOR_COLUMN} = {_voltage('fout', ground)}",
        f"linearize {OUTPUT_COLUMN} {FLOOR_COLUMN}",
        f"wrdata {RUNS[name]} {OUTPUT_COLUMN} {FLOOR_COLUMN}",
    ]
    return lines


def control_lines(node_out, watched="d2", headroom=None, settle_periods=1, ground="0"):
    """Control lines (without .control and .endc) for the high, low and check runs.

    The headroom expression is evaluated at the operating point and defaults to
    v(watched) less the knee voltage.
    """
    if headroom is None:
        headroom = f"{_voltage(watched, ground)} - {KNEE_V}"
    if not isinstance(settle_periods, int) or settle_periods < 1:
        raise ValueError(f"settle_periods must be a whole number of at least 1, not {settle_periods!r}")
    lower = 10 ** (-LEVEL_STEP_DB / 20)
    levels, check = (" ".join(f"{name}={_number(value)}" for name, value in tolerances.items())
                     for tolerances in (LEVEL_TOLERANCES, CHECK_TOLERANCES))

    # wrdata prints nine digits unless told otherwise, too coarse for the spacing check.
    lines = ["set wr_vecnames", "set wr_singlescale", "set numdgt=15"]

    # LEVEL
    # A vector made by let is lost with its plot at the next analysis, so the levels are kept as variables.
    lines += [
        "op",
        f"let two_tone_headroom = {headroom}",
        'set two_tone_headroom = "$&two_tone_headroom"',
        f"ac lin 1 {_number(F1_HZ)} {_number(F1_HZ)}",
        f"let two_tone_emf_high = {ENVELOPE_SHARE} * $two_tone_headroom / 4 / (2 * mag({_voltage(watched, ground)}))",
        f"let two_tone_emf_low = two_tone_emf_high * {_number(lower)}",
        'set two_tone_emf_high = "$&two_tone_emf_high"',
        'set two_tone_emf_low = "$&two_tone_emf_low"',
        "echo two_tone_emf_high = $two_tone_emf_high",
        "echo two_tone_emf_low = $two_tone_emf_low",
    ]

    # RUNS
    lines.append(f"option {levels}")
    lines += _window("high", "two_tone_emf_high", node_out, settle_periods, ground)
    lines += _window("low", "two_tone_emf_low", node_out, settle_periods, ground)
    lines.append(f"option {check}")
    lines += _window("check", "two_tone_emf_low", node_out, settle_periods + 1, ground)
    return lines


# ANALYSIS

def _read(path):
    try:
        columns = ngspice.table(path, ("time", OUTPUT_COLUMN, FLOOR_COLUMN), rows=STEPS + 1)
    except ngspice.SimulationError as error:
        raise MeasurementError(str(error)) from None
    if len(columns) != 3:
        raise MeasurementError(f"{path}: {len(columns)} columns, expected time, {OUTPUT_COLUMN} and {FLOOR_COLUMN}")
    output = columns[OUTPUT_COLUMN]
    time = columns["time"]

    worst = np.max(np.abs(np.diff(time) - STEP_S))
    if worst > 1e-6 * STEP_S:
        raise MeasurementError(f"{path}: time spacing is off by {worst / STEP_S:.3g} of a step")
    periods = round(time[0] / PERIOD_S)
    if periods < 1 or abs(time[0] - periods * PERIOD_S) > STEP_S / 1000:
        raise MeasurementError(f"{path}: window starts at {time[0]!r} s, not on a whole grid period after the start")

    # The last row repeats the first point of the next period.
    return output[:-1], columns[FLOOR_COLUMN][:-1]


def _amplitudes(samples):
    samples = samples - samples.mean()
    bins = (*TONE_BINS, *SIDES.values())
    kernel = np.exp(-2j * np.pi * np.outer(bins, np.arange(STEPS)) / STEPS)
    return dict(zip(bins, 2 * np.abs(kernel @ samples) / STEPS))


def _dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def _tone_dbm(amplitude):
    return _dbm(amplitude ** 2 / (2 * SOURCE_OHM))


def _fundamental(amplitudes, where):
    first, second = (amplitudes[index] for index in TONE_BINS)
    if min(first, second) < TONE_MIN_V:
        raise MeasurementError(f"{where}: a fundamental is missing ({min(first, second):.3g} V)")
    spread = 20 * math.log10(first / second)
    if abs(spread) > TONES_AGREE_DB:
        raise MeasurementError(f"{where}: the fundamentals differ by {spread:.2f} dB")
    return (_tone_dbm(first) + _tone_dbm(second)) / 2


def _measure(path, emf):
    output, floor = (_amplitudes(samples) for samples in _read(path))
    level = _dbm(emf ** 2 / (8 * SOURCE_OHM))
    fundamental = _fundamental(output, f"{path} output")
    floor_fundamental = _fundamental(floor, f"{path} floor path")
    im3 = {side: _tone_dbm(output[index]) for side, index in SIDES.items()}
    return dict(
        level=level,
        fundamental=fundamental,
        im3=im3,
        iip3={side: level + (fundamental - im3[side]) / 2 for side in SIDES},
        margin={side: (im3[side] - fundamental) - (_tone_dbm(floor[index]) - floor_fundamental)
                for side, index in SIDES.items()},
    )


def analyse(folder, emf_high, emf_low):
    """IIP3 of the three runs in folder, given the EMF amplitude per tone of the two levels."""
    folder = Path(folder)
    for name, value in (("emf_high", emf_high), ("emf_low", emf_low)):
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} = {value} is not a positive number")
    if emf_high <= emf_low:
        raise MeasurementError(f"emf_high = {emf_high} is not above emf_low = {emf_low}")

    runs = {name: _measure(folder / file, emf_low if name != "high" else emf_high) for name, file in RUNS.items()}
    for name, run in runs.items():
        values = [run["level"], run["fundamental"], *run["im3"].values(), *run["iip3"].values(), *run["margin"].values()]
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{name} run: a value is not finite")
    high, low, check = runs["high"], runs["low"], runs["check"]

    # SLOPE
    slope = {}
    for side in SIDES:
        slope[side] = (high["im3"][side] - low["im3"][side]) / (high["level"] - low["level"])
        if abs(slope[side] - SLOPE) > SLOPE_TOLERANCE:
            raise MeasurementError(f"{side} IM3 slope is {slope[side]:.3f}, outside {SLOPE:g} +/- {SLOPE_TOLERANCE:g}")

    # FLOOR
    for name, run in runs.items():
        for side in SIDES:
            if run["margin"][side] < FLOOR_MARGIN_DB:
                raise MeasurementError(f"{name} run: {side} IM3 is {run['margin'][side]:.1f} dB over the numerical "
                                       f"floor, less than {FLOOR_MARGIN_DB:g} dB")

    # AGREEMENT
    for side in SIDES:
        apart = high["iip3"][side] - low["iip3"][side]
        if abs(apart) > LEVELS_AGREE_DB:
            raise MeasurementError(f"{side} IIP3 of the two levels differs by {apart:.2f} dB, "
                                   f"more than {LEVELS_AGREE_DB:g} dB")
        apart = check["iip3"][side] - low["iip3"][side]
        if abs(apart) > CHECK_AGREE_DB:
            raise MeasurementError(f"{side} IIP3 of the check run differs from the low run by {apart:.2f} dB, "
                                   f"more than {CHECK_AGREE_DB:g} dB")

    # POINTS
    # The power of the tones at both levels, for the plot of output and IM3 against input power.
    points = {}
    for name in ("high", "low"):
        run = runs[name]
        points[f"level_{name}_dbm"] = run["level"]
        points[f"output_{name}_dbm"] = run["fundamental"]
        for side in SIDES:
            points[f"im3_{side}_{name}_dbm"] = run["im3"][side]

    return dict(
        iip3_dbm=min(low["iip3"].values()),
        iip3_lower_dbm=low["iip3"]["lower"],
        iip3_upper_dbm=low["iip3"]["upper"],
        slope_lower=slope["lower"],
        slope_upper=slope["upper"],
        floor_margin_db=min(min(run["margin"].values()) for run in runs.values()),
        level_dbm=low["level"],
        gain_db=low["fundamental"] - low["level"],
        **points,
    )


# BENCH

BENCH_ELEMENTS = """vsupply supply 0 {vdd}
xwirevdd supply vdd bondwire l={lead_vdd}
xwirevss vss 0 bondwire l={lead_vss}

* INPUT
xpadin in vss pad
xlg in rfin vss spiral l={lg}

* TANKS AND DEGENERATION
xls s1 vss vss spiral l={ls}
xl1 vdd d1 vss spiral l={l1}
xl2 s2 vss vss spiral l={l2}
xl3 vdd d2 vss spiral l={l3}

* OUTPUT
xpadout out vss pad
rload out vss 50

xdut rfin s1 d1 s2 d2 out vdd vss lna_core"""


def bench_text():
    """benches/lna_core/ip3.sp: the elements of the sp bench with the source card and control lines above."""
    return "\n".join([
        "lna_core two-tone IIP3 with 50 ohm terminations, spirals, pads and bond wires",
        "* Generated by 'python3 -m dhatura_sizer.two_tone --write-bench benches/lna_core/ip3.sp'; do not edit.",
        "* The post script 'python3 -m dhatura_sizer.two_tone' reads the three runs and prints iip3_dbm.",
        "",
        BENCH_ELEMENTS,
        "",
        "* TWO TONES",
        *source_card("in", ground="vss"),
        "",
        ".control",
        "set num_threads=1",
        *control_lines("out", ground="vss"),
        ".endc",
        ".end",
    ]) + "\n"


# The behavioural model has no drain to watch, so its tones are set from a fixed swing at the output:
# 45 mV per tone at the high level, near the block's own.
MODEL_SWING_V = 0.4
MODEL_ELEMENTS = """vsupply supply 0 {vdd}
xwirevdd supply vdd bondwire l={lead_vdd}
xwirevss vss 0 bondwire l={lead_vss}

rload out vss 50
nlna in out vdd vss lna_model
.model lna_model lna_core_model"""


def model_bench_text():
    """benches/lna_core/model_ip3.sp: the two tones on the behavioural model, loaded from lna_core.osdi."""
    return "\n".join([
        "lna_core behavioural model, two-tone IIP3 with 50 ohm terminations and bond wires",
        "* Generated by 'python3 -m dhatura_sizer.two_tone --write-model-bench benches/lna_core/model_ip3.sp'; do not edit.",
        "",
        MODEL_ELEMENTS,
        "",
        "* TWO TONES",
        *source_card("in", ground="vss"),
        "",
        ".control",
        "pre_osdi lna_core.osdi",
        "set num_threads=1",
        *control_lines("out", watched="out", headroom=_number(MODEL_SWING_V), ground="vss"),
        ".endc",
        ".end",
    ]) + "\n"


# COMMAND LINE

def levels(folder):
    """EMF amplitudes per tone (high, low) that the control lines echoed into folder/run.log."""
    path = Path(folder) / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for name, value in ECHOED.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{path}: unparsed two_tone_emf_{name} value {value!r}") from None
    missing = [f"two_tone_emf_{name}" for name in ("high", "low") if name not in found]
    if missing:
        raise MeasurementError(f"{path}: no {' or '.join(missing)} line")
    return found["high"], found["low"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhatura_sizer.two_tone")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="run folder with run.log and the two_tone_*.txt files (default $SIGNOFF_DIR, else .)")
    parser.add_argument("--write-bench", metavar="PATH", help="write the ip3 bench deck here and stop")
    parser.add_argument("--write-model-bench", metavar="PATH",
                        help="write the ip3 bench of the behavioural model here and stop")
    args = parser.parse_args(argv)
    if args.write_bench:
        Path(args.write_bench).write_text(bench_text())
        return 0
    if args.write_model_bench:
        Path(args.write_model_bench).write_text(model_bench_text())
        return 0
    try:
        result = analyse(args.folder, *levels(args.folder))
    except MeasurementError as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
