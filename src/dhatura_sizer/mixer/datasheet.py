"""Datasheet of mixer_core, written from its signoff run."""

import math
import statistics
from pathlib import Path

import numpy as np

from .. import datasheet as common
from .. import handover, record
from ..lna.design import mim_capacitance
from ..two_tone import MeasurementError
from . import spectrum
from .equations import Conditions

CELL = "mixer_core"
CONFIG = "signoff/mixer.toml"
CONFIG_NAME = "mixer"
PENDING = "signoff/pending"
RECORD = "design/mixer_core.sizing.toml"
LEF = "views/mixer_core.lef"
SHEET = "mixer_core_datasheet.md"
SPECTRUM_PLOT = "mixer_core_spectrum.png"
POWER_PLOT = "mixer_core_power.png"
DRIVER = "python3 -m dhatura_sizer.datasheet"

SPECTRUM_SPAN_HZ = 12e9
FLOOR_V = 1e-12  # plotted for an empty bin
DIGITS = {"idd": 4}  # the divider draws well under 0.1 mA

PINS = {
    "RF": "RF input, AC-coupled by Crf to the switches' common node; from the LNA's output or a 50 ohm source",
    "LOP": "LO input, AC-coupled by Clo1 to the gate of M1",
    "LON": "LO input in antiphase to LOP, AC-coupled by Clo2 to the gate of M2",
    "IFP": "IF output, drain of M1, to the IF load",
    "IFN": "IF output, drain of M2, to the IF load",
    "VDD": "supply, 1.2 V; feeds the gate bias divider only",
    "VSS": "ground and substrate",
}


# RUN FILES

def _window(folder):
    """Spectrum of the differential IF and the figures of the conversion bench's window at tt."""
    window = folder / "spec/conversion/tt"
    try:
        columns, periods = spectrum.read(window / spectrum.SAMPLES)
        figures = spectrum.analyse(window)
    except MeasurementError as error:
        raise common.DatasheetError(str(error)) from None

    # The last row is the first point of the next period.
    columns = {name: values[:-1] for name, values in columns.items()}
    amplitudes = spectrum.amplitudes(columns[spectrum.IF_P] - columns[spectrum.IF_N])
    frequency = np.arange(len(amplitudes)) * spectrum.GRID_HZ / periods
    emf = spectrum.amplitudes(columns[spectrum.EMF])[spectrum.RF_BIN * periods]
    bins = dict(if_hz=spectrum.IF_BIN * spectrum.GRID_HZ, lo_hz=spectrum.LO_BIN * spectrum.GRID_HZ)
    return dict(frequency=frequency, amplitudes=amplitudes, emf=emf, **bins), figures


def rows_of(config):
    """Corners and spec rows, with the mixer's own digits."""
    corners, rows = common.specification(config)
    rows = [dict(row, digits=DIGITS[row["name"]]) if row["name"] in DIGITS else row for row in rows]
    return corners, rows


# TABLES

def _at(row, taken, index):
    return f"{common.number(row, taken[index])} (sample {index + 1})"


def mismatch_table(rows, values):
    """Every mismatch row with its least and greatest sample and the sample of least margin."""
    header = ["Row", "Figure", "Limit", "Samples", "Least", "Greatest", "Mean", "Sigma", "Worst sample", "Margin"]
    lines = []
    for row in rows:
        if not row.get("samples") or row.get("statistic"):
            continue
        taken = handover.samples(values, row["name"])
        if len(taken) != row["samples"]:
            raise common.DatasheetError(f"{row['name']}: {len(taken)} samples, {row['samples']} in the specification")
        found = {f"sample {index}": value for index, value in enumerate(taken, start=1)}
        where, _, least = common.worst(row, found)
        if least < 0:
            raise common.DatasheetError(f"{row['name']} misses its limit at {where}: not a signed-off run")
        lines.append([row["name"], row.get("about", ""), common.limit_text(row), len(taken),
                      _at(row, taken, int(np.argmin(taken))), _at(row, taken, int(np.argmax(taken))),
                      common.number(row, statistics.fmean(taken)), common.number(row, statistics.stdev(taken)),
                      where, common.number(row, least)])
    return common._table(header, lines)


def size_table(sizes):
    lines = []
    for name, mos in sizes.get("mos", {}).items():
        width = mos["fingers"] * mos["finger_width_um"]
        lines.append([name, mos["model"], f"{mos['fingers']} fingers of {mos['finger_width_um']:.2f} um by "
                                          f"{mos['length_um']:.2f} um", f"{width:g} um wide"])
    for name, cap in sizes.get("cap", {}).items():
        farads = mim_capacitance(cap["width_um"], cap["length_um"], cap["count"])
        units = "unit" if cap["count"] == 1 else "units"
        lines.append([name, cap["model"], f"{cap['count']} {units} of {cap['width_um']:.2f} um by "
                                          f"{cap['length_um']:.2f} um", f"{farads * 1e12:.2f} pF nominal"])
    for name, res in sizes.get("res", {}).items():
        lines.append([name, res["model"], f"{res['width_um']:.2f} um by {res['length_um']:.2f} um", ""])
    return common._table(["Device", "Model", "Size", "Total"], lines)


# PLOTS

def spectrum_plot(window, run, folder):
    pyplot = common._pyplot()
    frequency, amplitudes = window["frequency"], window["amplitudes"]
    keep = frequency <= SPECTRUM_SPAN_HZ
    level = 20 * np.log10(np.maximum(amplitudes[keep], FLOOR_V))
    bottom = math.floor(level.min() / 20) * 20
    figure, axes = common._figure(pyplot, run)
    axes.vlines(frequency[keep] / 1e9, bottom, level, color="C0", linewidth=1.0, label="IFP - IFN, per bin")
    for key, name, color in (("if_hz", "IF", "C3"), ("lo_hz", "LO", "C2")):
        index = int(np.argmin(np.abs(frequency - window[key])))
        value = 20 * math.log10(max(amplitudes[index], FLOOR_V))
        axes.plot(frequency[index] / 1e9, value, "o", color=color,
                  label=f"{name} {_hertz(window[key])}, {value:.1f} dBV")
    axes.set_ylim(bottom, max(level.max() + 10, bottom + 20))
    axes.set_xlim(0, SPECTRUM_SPAN_HZ / 1e9)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("Amplitude (dBV, peak)")
    common._save(pyplot, figure, axes, folder / SPECTRUM_PLOT)
    return SPECTRUM_PLOT


def _hertz(value):
    return f"{value / 1e6:g} MHz" if value < 1e9 else f"{value / 1e9:g} GHz"


def power_plot(iip3, points, run, folder):
    return common.power_plot(iip3, points, run, folder, name=POWER_PLOT, output="IF",
                             xlabel="RF power per tone (dBm, available)", ylabel="IF power per tone (dBm)")


# SHEET

def _typical(rows, values):
    row = {row["name"]: row for row in rows}
    shown = lambda name: common.number(row[name], handover.figure(values, name, "tt"))
    words = [f"{shown('conv_gain')} dB of conversion gain", f"{shown('lo_leak')} dBm of LO leakage into the RF source"]
    if "iip3" in values:
        words.append(f"an IIP3 of {shown('iip3')} dBm")
    if "nf_dsb" in values:
        words.append(f"a double-sideband NF of {shown('nf_dsb')} dB")
    return ", ".join(words[:-1]) + f" and {words[-1]}, from {shown('idd')} mA"


def sheet(run, extracted, corners, rows, values, pending, sizes, lef, pins, window, power, plots):
    lines = []
    add = lines.append
    block = sizes["block"]
    conditions = Conditions()
    width, height = lef

    add(f"# {CELL}: passive mixer from {block['rf_ghz']:g} GHz to {block['if_mhz']:g} MHz on IHP SG13G2")
    add("")
    add(f"{CELL} is a single-balanced, voltage-mode passive mixer that moves a {block['rf_ghz']:g} GHz RF down to "
        f"a {block['if_mhz']:g} MHz IF with a {block['lo_ghz']:g} GHz LO. Crf couples the RF input onto the common "
        "node of two sg13_lv_nmos switches. M1 passes it to IFP while LOP drives its gate through Clo1, and M2 "
        "to IFN while LON drives its gate through Clo2. Both gates are biased through Rg1 and Rg2 from an rppd "
        "divider on VDD, which Cbias bypasses. The switches carry no DC current, so the divider's current is "
        "the supply current of the block. The IF load's capacitance holds each IF node between the conduction "
        "intervals of its switch, so the block acts as a sampling mixer and its gain is well above the 2/pi of a "
        "memoryless switching mixer.")
    add("")
    add(f"At tt the block gives {_typical(rows, values)} of bias current.")
    add("")
    add(f"Every figure on this sheet comes from {run}, on the netlist that Magic extracted from the layout "
        f"{extracted}. The sheet and its plots were written from that run's folder by `{DRIVER}`, which "
        f"`make datasheet` calls on build/signoff/{CONFIG_NAME}.")
    add("")

    add("## Pins")
    add("")
    add(common._table(["Pin", "Direction", "Use", "Connects to"],
                      [[name, pins[name].get("direction", ""), pins[name].get("use", ""), PINS[name]]
                       for name in PINS]))
    add("")

    add("## Conditions of use")
    add("")
    add("Every bench of the block states the conditions of the specification in the same way:")
    add("")
    add(f"- RF at {block['rf_ghz']:g} GHz from a {conditions.source_ohm:g} ohm source. Conversion gain is referred "
        "to half the source's open-circuit amplitude and IIP3 to its available power.")
    add(f"- LO at {block['lo_ghz']:g} GHz, a differential sine from two {conditions.lo_source_ohm:g} ohm sources "
        f"in antiphase at LOP and LON, each of {conditions.lo_amplitude_v:g} V open-circuit amplitude.")
    add(f"- IF at {block['if_mhz']:g} MHz into {conditions.load_ohm:g} ohm with {conditions.load_f * 1e12:g} pF "
        "from each of IFP and IFN to VSS. The load stands for the input of the IF amplifier, which is not part "
        "of the block, so it is noiseless in the noise bench.")
    add("- VDD at the corner's supply, which feeds the bias divider alone.")
    add("")
    add(common._table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
                      [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                        corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]))
    add("")

    add("## Performance")
    add("")
    add("Every row of the specification at the four corners, with the corner of least margin.")
    add("")
    add(common.corner_table(rows, values, corners, stretch=False, pending=pending))
    add("")
    add("Goals beyond the specification, printed by the sign-off and binding nothing:")
    add("")
    add(common.corner_table(rows, values, corners, stretch=True, pending=pending))
    add("")
    missing = common.not_measured(rows, values, pending)
    if missing:
        add("Not measured in this run, and held open in the project's pending list:")
        add("")
        for reason, names in missing.items():
            add(f"- {' and '.join(names)}: {reason}.")
        add("")

    add("## Mismatch")
    add("")
    add("Monte Carlo with fixed seeds at tt, on the extracted netlist.")
    add("")
    add(mismatch_table(rows, values))
    add("")

    add("## Area")
    add("")
    add(f"The cell is {width:.2f} um by {height:.2f} um, {width * height:.0f} um2.")
    add("")

    add("## Sizes")
    add("")
    add(f"The sizes of the sizing record {RECORD}, from which the schematic and the layout are built:")
    add("")
    add(size_table(sizes))
    add("")

    add("## Plots")
    add("")
    add(f"![Spectrum of the differential IF at tt](datasheet/{SPECTRUM_PLOT})")
    add("")
    add(f"The spectrum is the differential IF (IFP - IFN) of the conversion bench's window at tt, as the peak "
        f"amplitude in each {spectrum.GRID_HZ / 1e6:g} MHz bin up to {SPECTRUM_SPAN_HZ / 1e9:g} GHz, with an RF "
        f"tone of {window['emf'] * 1e3:.3g} mV open-circuit amplitude. The IF and LO bins are marked.")
    add("")
    if POWER_PLOT in plots:
        side, iip3 = power
        add(f"![IF and IM3 power per tone against RF power at tt](datasheet/{POWER_PLOT})")
        add("")
        add(f"The points of the power plot are the two levels of the two-tone bench at tt, and the lines run "
            f"through the low level with slopes 1 and 3. They cross at the IIP3 of the {side} IM3 product, "
            f"{iip3:.2f} dBm.")
    else:
        add("The plot of IF and IM3 power against RF power is drawn from the two-tone bench, which this run "
            "does not hold.")
    add("")

    add("## Views")
    add("")
    add(common._table(["File", "View"], [
        [f"netlist/{CELL}.spice", "schematic netlist, from xschem"],
        [LEF, "abstract for placement, from Magic"],
        [RECORD, "sizing record, from the tool"],
    ]))
    add("")
    return "\n".join(lines)


# COMMAND

def write(folder, views=common.VIEWS, tree=None):
    """The sheet and its plots from the run in folder; returns the paths written."""
    folder = Path(folder)
    tree = Path(tree) if tree else folder.resolve().parents[2]
    run = handover.run_name(folder, CONFIG, tree)
    config = tree / CONFIG
    corners, rows = rows_of(config)
    extracted = common.extraction(config, CELL)
    pending = common.pending_rows(tree / PENDING, CONFIG_NAME, rows)
    values, _ = handover.read_values(folder / "spec/values.csv")
    try:
        sizes = record.load(tree / RECORD)
    except record.RecordError as error:
        raise common.DatasheetError(str(error)) from None
    lef = common._lef_size(tree / LEF)
    pins = common._pins(tree / LEF, PINS)

    window, figures = _window(folder)
    common._agree(values, "conv_gain", "tt", figures["conv_gain_db"])
    common._agree(values, "lo_leak", "tt", figures["lo_leak_dbm"])
    power = None
    if "iip3" in values:
        iip3, points = handover.read_power(folder / "spec/ip3/tt/post.log")
        common._agree(values, "iip3", "tt", iip3)
        power = (iip3, points)

    # The text is built before any file is written, so that a run it refuses leaves the views alone.
    plots = [SPECTRUM_PLOT] + ([POWER_PLOT] if power else [])
    text = sheet(run, extracted, corners, rows, values, pending, sizes, lef, pins, window,
                 common.power_points(*power) if power else None, plots)

    views = Path(views)
    (views / common.PLOTS).mkdir(parents=True, exist_ok=True)
    written = [views / common.PLOTS / spectrum_plot(window, run, views / common.PLOTS)]
    if power:
        written.append(views / common.PLOTS / power_plot(*power, run, views / common.PLOTS))
    else:
        (views / common.PLOTS / POWER_PLOT).unlink(missing_ok=True)
    (views / SHEET).write_text(text)
    written.append(views / SHEET)
    return written
