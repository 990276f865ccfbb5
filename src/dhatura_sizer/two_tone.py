import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice

# GRID AND TONES

GRID_HZ = 20e6
TONE_BINS = (270, 271)  # f1 = 5.40 GHz, f2 = 5.42 GHz
SIDES = {"lower": 269, "upper": 272}  # 2 f1 - f2, 2 f2 - f1
# The ip3 bench on the extracted netlist read within 0.05 dB of 128 points at every corner (tt -11.014
# against -11.013, ss_hot -9.389 against -9.410, ff_cold -11.568 against -11.526, ff_hot -11.243 against
# -11.210 dBm) in about half the time. The comparison with the equations keeps 128 points: its
# ff_cold case at Q = 1e6 moved by 0.085 dB at 64 points, past its bound.
POINTS = 64  # per period of the upper tone
COMPARISON_POINTS = 128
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

# MIXER

MIXER_LO_HZ = 5.3e9
MIXER_READ_BINS = (5, 6)  # 100 and 120 MHz
MIXER_SIDES = {"lower": 4, "upper": 7}  # 80 and 140 MHz

# At tt on the extracted netlist, the worse-side IIP3 read 5.485 dBm at a 4 ps step and 5.468 at 2 ps.
# At a quarter of the gate bias it read 5.659, 5.637 and 5.631 dBm at 4, 2 and 1 ps, reltol 1e-6
# moved the 2 ps figure by less than 0.001 dB, and the check run at 1e-4 moved it by 0.009 dB.
MIXER_STEPS = 12500  # per grid period, 4 ps
MIXER_LEVEL_TOLERANCES = {"reltol": 1e-5, "abstol": 1e-14, "vntol": 1e-8, "trtol": 1e6}
MIXER_CHECK_TOLERANCES = {"reltol": 1e-4, "abstol": 1e-13, "vntol": 1e-7, "trtol": 1e6}

# The high level puts a two-tone envelope of 0.35 times the gate bias v(xdut.vb) on the switches'
# common node X, through the .ac gain from the RF source to X at the operating point. The IM3 slope
# holds near 3 over a narrow range only: at 0.25 ff_hot read 3.32, and at 0.4 ff_cold read 2.68.
MIXER_BIAS_SHARE = 0.35


@dataclass(frozen=True)
class Grid:
    name: str
    grid_hz: float
    tone_bins: tuple  # at the source
    read_bins: tuple  # fundamentals at the output
    sides: dict  # IM3 bins at the output
    steps: int  # per grid period
    settle_periods: int
    level_tolerances: dict
    check_tolerances: dict

    @property
    def period_s(self):
        return 1 / self.grid_hz

    @property
    def step_s(self):
        return self.period_s / self.steps

    @property
    def tones_hz(self):
        return tuple(number * self.grid_hz for number in self.tone_bins)


LNA = Grid("lna", GRID_HZ, TONE_BINS, TONE_BINS, SIDES, STEPS, 1, LEVEL_TOLERANCES, CHECK_TOLERANCES)
LNA_COMPARISON = Grid("lna_comparison", GRID_HZ, TONE_BINS, TONE_BINS, SIDES,
                      math.ceil(COMPARISON_POINTS * TONE_BINS[1]), 1, LEVEL_TOLERANCES, CHECK_TOLERANCES)
MIXER = Grid("mixer", GRID_HZ, TONE_BINS, MIXER_READ_BINS, MIXER_SIDES, MIXER_STEPS, 1,
             MIXER_LEVEL_TOLERANCES, MIXER_CHECK_TOLERANCES)
GRIDS = {grid.name: grid for grid in (LNA, MIXER)}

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


def mixer_source_card(node_in="rf"):
    """The two tones from the mixer's 50 ohm RF source, and a floor path that mixes them with a 5.3 GHz sine."""
    ohm = _number(SOURCE_OHM)
    first, second = (_number(frequency) for frequency in MIXER.tones_hz)
    return [
        f"vtone1 rfemf tmid dc 0 ac 1 sin(0 1m {first})",
        f"vtone2 tmid 0 dc 0 sin(0 1m {second})",
        f"rrf rfemf {node_in} {ohm}",
        f"vfloor1 femf fmid dc 0 sin(0 1m {first})",
        f"vfloor2 fmid 0 dc 0 sin(0 1m {second})",
        f"rfloorsource femf fin {ohm}",
        f"rfloorterm fin 0 {ohm}",
        f"vfloorlo flo 0 dc 0 sin(0 1 {_number(MIXER_LO_HZ)})",
        "bfloor fout 0 v = (10 * v(fin) + 0 * v(fin) * v(fin) * v(fin)) * v(flo)",
        f"rfloorload fout 0 {ohm}",
    ]


def _voltage(node, ground):
    return f"v({node})" if ground == "0" else f"(v({node}) - v({ground}))"


def _window(name, level, output, floor, first_period, grid):
    start = first_period / grid.grid_hz
    stop = (first_period + 1) / grid.grid_hz
    first, second = (_number(frequency) for frequency in grid.tones_hz)
    lines = []
    for source, frequency in (("vtone1", first), ("vtone2", second), ("vfloor1", first), ("vfloor2", second)):
        lines.append(f"alter @{source}[sin] = [ 0 ${level} {frequency} ]")
    lines += [
        f"tran {_number(grid.step_s)} {_number(stop)} {_number(start)} {_number(grid.step_s)}",
        f"let {OUTPUT_COLUMN} = {output}",
        f"let {FLOOR_COLUMN} = {floor}",
        f"linearize {OUTPUT_COLUMN} {FLOOR_COLUMN}",
        f"wrdata {RUNS[name]} {OUTPUT_COLUMN} {FLOOR_COLUMN}",
    ]
    return lines


def _runs(grid, output, floor, settle_periods):
    if not isinstance(settle_periods, int) or settle_periods < 1:
        raise ValueError(f"settle_periods must be a whole number of at least 1, not {settle_periods!r}")
    levels, check = (" ".join(f"{name}={_number(value)}" for name, value in tolerances.items())
                     for tolerances in (grid.level_tolerances, grid.check_tolerances))
    lines = [f"option {levels}"]
    lines += _window("high", "two_tone_emf_high", output, floor, settle_periods, grid)
    lines += _window("low", "two_tone_emf_low", output, floor, settle_periods, grid)
    lines.append(f"option {check}")
    lines += _window("check", "two_tone_emf_low", output, floor, settle_periods + 1, grid)
    return lines


def _echo_levels(high):
    # A vector made by let is lost with its plot at the next analysis, so the levels are kept as variables.
    return [
        f"let two_tone_emf_high = {high}",
        f"let two_tone_emf_low = two_tone_emf_high * {_number(10 ** (-LEVEL_STEP_DB / 20))}",
        'set two_tone_emf_high = "$&two_tone_emf_high"',
        'set two_tone_emf_low = "$&two_tone_emf_low"',
        "echo two_tone_emf_high = $two_tone_emf_high",
        "echo two_tone_emf_low = $two_tone_emf_low",
    ]


# wrdata prints nine digits unless told otherwise, too coarse for the spacing check.
WRDATA = ["set wr_vecnames", "set wr_singlescale", "set numdgt=15"]


def control_lines(node_out, watched="d2", headroom=None, settle_periods=1, ground="0", grid=LNA):
    """Control lines (without .control and .endc) for the high, low and check runs.

    The headroom expression is evaluated at the operating point and defaults to
    v(watched) less the knee voltage.
    """
    if headroom is None:
        headroom = f"{_voltage(watched, ground)} - {KNEE_V}"
    lines = list(WRDATA)

    # LEVEL
    lines += [
        "op",
        f"let two_tone_headroom = {headroom}",
        'set two_tone_headroom = "$&two_tone_headroom"',
        f"ac lin 1 {_number(F1_HZ)} {_number(F1_HZ)}",
        *_echo_levels(f"{ENVELOPE_SHARE} * $two_tone_headroom / 4 / (2 * mag({_voltage(watched, ground)}))"),
    ]

    # RUNS
    lines += _runs(grid, _voltage(node_out, ground), _voltage("fout", ground), settle_periods)
    return lines


def mixer_control_lines(share=MIXER_BIAS_SHARE, settle_periods=None):
    """Control lines of the mixer grid, the level set from the gain to the switches' common node X."""
    lines = list(WRDATA)

    # LEVEL
    # The LO sources sit at 0 V at the operating point, so the .ac gain to X is taken with both
    # switches conducting.
    lines += [
        "op",
        "let two_tone_bias = v(xdut.vb)",
        'set two_tone_bias = "$&two_tone_bias"',
        f"ac lin 1 {_number(MIXER.tones_hz[0])} {_number(MIXER.tones_hz[0])}",
        *_echo_levels(f"{share} * $two_tone_bias / (2 * mag(v(xdut.x)))"),
    ]

    # RUNS
    lines += _runs(MIXER, "(v(ifp) - v(ifn))", "v(fout)", settle_periods or MIXER.settle_periods)
    return lines


# ANALYSIS

def _read(path, grid):
    try:
        columns = ngspice.table(path, ("time", OUTPUT_COLUMN, FLOOR_COLUMN), rows=grid.steps + 1)
    except ngspice.SimulationError as error:
        raise MeasurementError(str(error)) from None
    except IndexError:
        raise MeasurementError(f"{path}: no samples under the header") from None
    if len(columns) != 3:
        raise MeasurementError(f"{path}: {len(columns)} columns, expected time, {OUTPUT_COLUMN} and {FLOOR_COLUMN}")
    output = columns[OUTPUT_COLUMN]
    time = columns["time"]

    worst = np.max(np.abs(np.diff(time) - grid.step_s))
    if worst > 1e-6 * grid.step_s:
        raise MeasurementError(f"{path}: time spacing is off by {worst / grid.step_s:.3g} of a step")
    periods = round(time[0] / grid.period_s)
    if periods < 1 or abs(time[0] - periods * grid.period_s) > grid.step_s / 1000:
        raise MeasurementError(f"{path}: window starts at {time[0]!r} s, not on a whole grid period after the start")

    # The last row repeats the first point of the next period.
    return output[:-1], columns[FLOOR_COLUMN][:-1]


def _amplitudes(samples, grid):
    samples = samples - samples.mean()
    bins = (*grid.read_bins, *grid.sides.values())
    kernel = np.exp(-2j * np.pi * np.outer(bins, np.arange(grid.steps)) / grid.steps)
    return dict(zip(bins, 2 * np.abs(kernel @ samples) / grid.steps))


def _dbm(watts):
    return 10 * math.log10(watts / 1e-3) if watts > 0 else -math.inf


def _tone_dbm(amplitude):
    return _dbm(amplitude ** 2 / (2 * SOURCE_OHM))


def _fundamental(amplitudes, where, grid):
    first, second = (amplitudes[index] for index in grid.read_bins)
    if min(first, second) < TONE_MIN_V:
        raise MeasurementError(f"{where}: a fundamental is missing ({min(first, second):.3g} V)")
    spread = 20 * math.log10(first / second)
    if abs(spread) > TONES_AGREE_DB:
        raise MeasurementError(f"{where}: the fundamentals differ by {spread:.2f} dB")
    return (_tone_dbm(first) + _tone_dbm(second)) / 2


def _measure(path, emf, grid):
    # Output tones are taken into 50 ohm, so that gain_db of the mixer grid is its conversion gain:
    # the IF amplitude over half the EMF.
    output, floor = (_amplitudes(samples, grid) for samples in _read(path, grid))
    level = _dbm(emf ** 2 / (8 * SOURCE_OHM))
    fundamental = _fundamental(output, f"{path} output", grid)
    floor_fundamental = _fundamental(floor, f"{path} floor path", grid)
    im3 = {side: _tone_dbm(output[index]) for side, index in grid.sides.items()}
    return dict(
        level=level,
        fundamental=fundamental,
        im3=im3,
        iip3={side: level + (fundamental - im3[side]) / 2 for side in grid.sides},
        margin={side: (im3[side] - fundamental) - (_tone_dbm(floor[index]) - floor_fundamental)
                for side, index in grid.sides.items()},
    )


def analyse(folder, emf_high, emf_low, grid=LNA):
    """IIP3 of the three runs in folder, given the EMF amplitude per tone of the two levels."""
    folder = Path(folder)
    for name, value in (("emf_high", emf_high), ("emf_low", emf_low)):
        if not math.isfinite(value) or value <= 0:
            raise MeasurementError(f"{name} = {value} is not a positive number")
    if emf_high <= emf_low:
        raise MeasurementError(f"emf_high = {emf_high} is not above emf_low = {emf_low}")

    runs = {name: _measure(folder / file, emf_low if name != "high" else emf_high, grid)
            for name, file in RUNS.items()}
    for name, run in runs.items():
        values = [run["level"], run["fundamental"], *run["im3"].values(), *run["iip3"].values(), *run["margin"].values()]
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{name} run: a value is not finite")
    high, low, check = runs["high"], runs["low"], runs["check"]
    sides = list(grid.sides)

    # SLOPE
    slope = {}
    for side in sides:
        slope[side] = (high["im3"][side] - low["im3"][side]) / (high["level"] - low["level"])
        if abs(slope[side] - SLOPE) > SLOPE_TOLERANCE:
            raise MeasurementError(f"{side} IM3 slope is {slope[side]:.3f}, outside {SLOPE:g} +/- {SLOPE_TOLERANCE:g}")

    # FLOOR
    for name, run in runs.items():
        for side in sides:
            if run["margin"][side] < FLOOR_MARGIN_DB:
                raise MeasurementError(f"{name} run: {side} IM3 is {run['margin'][side]:.1f} dB over the numerical "
                                       f"floor, less than {FLOOR_MARGIN_DB:g} dB")

    # AGREEMENT
    for side in sides:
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
        for side in sides:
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


MIXER_ELEMENTS = f"""vsupply vdd 0 {{vdd}}

* LO SOURCES
vlop lopemf 0 dc 0 sin(0 0.6 {_number(MIXER_LO_HZ)})
rlop lopemf lop 50
vlon lonemf 0 dc 0 sin(0 -0.6 {_number(MIXER_LO_HZ)})
rlon lonemf lon 50

* IF LOAD
rifp ifp 0 500
cifp ifp 0 0.5p
rifn ifn 0 500
cifn ifn 0 0.5p

xdut rf lop lon ifp ifn vdd 0 mixer_core"""


def mixer_bench_text():
    """benches/mixer_core/ip3.sp: the conditions of the conversion bench with the two tones in place of its RF tone."""
    return "\n".join([
        "mixer_core two-tone IIP3, tones at 5.40 and 5.42 GHz from the 50 ohm RF source",
        "* Generated by 'python3 -m dhatura_sizer.two_tone --grid mixer --write-bench benches/mixer_core/ip3.sp'; "
        "do not edit.",
        "* The post script 'python3 -m dhatura_sizer.two_tone --grid mixer' reads the three runs and prints iip3_dbm.",
        "* LO 5.3 GHz from two 50 ohm sources of 0.6 V open-circuit amplitude each, LOP and LON in antiphase.",
        "* Each of IFP and IFN is loaded by 500 ohm with 0.5 pF to VSS. The IF is read as v(ifp) - v(ifn).",
        "* Each window is one 50 ns period after one period of settling, the check run's one period later.",
        "",
        MIXER_ELEMENTS,
        "",
        "* TWO TONES",
        *mixer_source_card(),
        "",
        ".control",
        "set num_threads=1",
        *mixer_control_lines(),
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
    parser.add_argument("--grid", choices=sorted(GRIDS), default=LNA.name,
                        help="tones and bins of the block (default lna)")
    parser.add_argument("--write-bench", metavar="PATH", help="write the ip3 bench deck of the grid here and stop")
    parser.add_argument("--write-model-bench", metavar="PATH",
                        help="write the ip3 bench of the LNA's behavioural model here and stop")
    args = parser.parse_args(argv)
    grid = GRIDS[args.grid]
    if args.write_bench:
        Path(args.write_bench).write_text(bench_text() if grid is LNA else mixer_bench_text())
        return 0
    if args.write_model_bench:
        if grid is not LNA:
            parser.error(f"the {grid.name} grid has no behavioural model bench")
        Path(args.write_model_bench).write_text(model_bench_text())
        return 0
    try:
        result = analyse(args.folder, *levels(args.folder), grid=grid)
    except MeasurementError as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
