"""Datasheets and hand-over views of every block, each written from its own signoff run."""

import argparse
import fnmatch
import statistics
import sys
from pathlib import Path

import numpy as np

from . import behavioural, handover, ngspice, record
from .lna import design, sizing

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff/lna.toml"
LEF = ROOT / "views/lna_core.lef"
VIEWS = ROOT / "views"
SHEET = "lna_core_datasheet.md"
PLOTS = "datasheet"
VALUES = "lna_core.values.csv"
CELL = "lna_core"
COMMAND = "python3 -m dhatura_sizer.datasheet build/signoff/lna"
RUNS = ("lna", "mixer")  # build/signoff/NAME, one per configuration

DIGITS = {"dB": 2, "dBm": 2, "mA": 2, "us": 3}
PLOT_SPAN_HZ = (1e9, 12e9)
PLOT_SIZE_IN = (6.4, 3.6)
PLOT_DPI = 100

PINS = {
    "RFIN": "RF input from the RFIN pad through Lg; AC-coupled to the gate of M1 by Cin inside",
    "S1": "source of M1, to Ls",
    "D1": "drain of M1, to L1",
    "S2": "source of M2 (common-gate input), to L2",
    "D2": "drain of M2, to L3",
    "RFOUT": "RF output to the RFOUT pad; AC-coupled from D2 by C3, with Cm and Rout to VSS inside",
    "VDD": "supply, 1.2 V; Cdec inside",
    "VSS": "ground and substrate",
}


class DatasheetError(Exception):
    pass


# SPECIFICATION

def _toml(path):
    try:
        return ngspice.read_toml(path)
    except ngspice.SimulationError as error:
        raise DatasheetError(str(error)) from None


def extraction(config=CONFIG, cell_name=CELL):
    """Words for the extraction that the configuration signs off on."""
    cells = [cell for cell in _toml(config).get("cell", []) if cell.get("name") == cell_name]
    parasitics = cells[0].get("parasitics") if cells else None
    words = {"rc": "with wire resistance", "c": "with capacitance only"}
    if parasitics not in words:
        raise DatasheetError(f"{config}: no parasitics of {cell_name} that the sheet can name ({parasitics!r})")
    return words[parasitics]


def specification(config=CONFIG):
    """Corners and spec rows of the configuration and the file it includes, in their order."""
    top = _toml(config)
    # signoff/NAME.toml names its include from the project's root
    included = _toml(Path(config).resolve().parents[1] / top["include"]) if "include" in top else {}
    corners = [corner for table in (included, top) for corner in table.get("corner", [])]
    rows = [row for table in (included, top) for row in table.get("spec", [])]
    if not corners or not rows:
        raise DatasheetError(f"{config}: no corners or no spec rows")
    for row in rows:
        if "name" not in row or "figure" not in row:
            raise DatasheetError(f"{config}: a spec row without name or figure")
    return corners, rows


def margin(row, value):
    """How far value lies inside the row's limit; negative when it misses. A row without a limit has none."""
    found = []
    if "min" in row:
        found.append(value - row["min"])
    if "max" in row:
        found.append(row["max"] - value)
    return min(found) if found else None


def worst(row, found):
    """(where, value, margin) with the least margin over found, a {where: value} map; the first on a tie."""
    if not found:
        raise DatasheetError(f"no values of {row['name']}")
    where = min(found, key=lambda name: margin(row, found[name]))
    return where, found[where], margin(row, found[where])


def _digits(row, value=None):
    if "digits" in row:
        return row["digits"]
    if row.get("statistic") == "sigma/mean":
        return 4
    if row.get("unit") in DIGITS:
        return DIGITS[row["unit"]]
    return 3 if value is not None and abs(value) < 2 else 2


def number(row, value):
    return f"{value:.{_digits(row, value)}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}{unit}")
    return ", ".join(parts) if parts else "none"


# TABLES

def _table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def pending_rows(path, config_name, rows):
    """{row: reason} for the spec rows of config_name that the pending list holds open."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) != 2:
            raise DatasheetError(f"{path}:{number}: a pending row without its reason")
        entries.append((words[0], words[1].strip()))
    found = {}
    for row in rows:
        key = f"{config_name}:spec:{row['name']}"
        reasons = [reason for pattern, reason in entries if fnmatch.fnmatchcase(key, pattern)]
        if reasons:
            found[row["name"]] = reasons[0]
    return found


def not_measured(rows, values, pending):
    """Rows without a single value that the pending list holds open, as {reason: [rows]}."""
    found = {}
    for row in rows:
        if row["name"] not in values and row["name"] in pending:
            found.setdefault(pending[row["name"]], []).append(row["name"])
    return found


def corner_table(rows, values, corners, stretch, pending=None):
    names = [corner["name"] for corner in corners]
    header = ["Row", "Figure", "Limit", *names, "Worst", "Margin"]
    lines = []
    for row in rows:
        if row.get("samples") or bool(row.get("stretch")) != stretch:
            continue
        if row["name"] not in values and row["name"] in (pending or {}):
            lines.append([row["name"], row.get("about", ""), limit_text(row), *("-" for _ in names),
                          "not measured", "-"])
            continue
        found = {name: handover.figure(values, row["name"], name) for name in names}
        where, value, least = worst(row, found)
        if stretch:
            least = "met" if least >= 0 else f"missed by {number(row, -least)}"
        else:
            if least < 0:
                raise DatasheetError(f"{row['name']} misses its limit at {where}: not a signed-off run")
            least = number(row, least)
        lines.append([row["name"], row.get("about", ""), limit_text(row),
                      *(number(row, found[name]) for name in names), where, least])
    return _table(header, lines)


def mismatch_table(rows, values):
    header = ["Row", "Figure", "Limit", "Samples", "Least", "Mean", "Greatest", "Sigma", "Worst sample", "Margin"]
    lines = []
    for row in rows:
        if not row.get("samples") or row.get("statistic"):
            continue
        taken = handover.samples(values, row["name"])
        if len(taken) != row["samples"]:
            raise DatasheetError(f"{row['name']}: {len(taken)} samples, {row['samples']} in the specification")
        found = {f"sample {index}": value for index, value in enumerate(taken, start=1)}
        where, _, least = worst(row, found)
        lines.append([row["name"], row.get("about", ""), limit_text(row), len(taken), number(row, min(taken)),
                      number(row, statistics.fmean(taken)), number(row, max(taken)),
                      number(row, statistics.stdev(taken)), where, number(row, least)])
    return _table(header, lines)


def spread_table(rows, values):
    lines = []
    for row in rows:
        if not row.get("statistic"):
            continue
        found = values.get(row["name"], {})
        if len(found) != 1:
            raise DatasheetError(f"{row['name']}: {len(found)} values, one expected")
        (where, value), = found.items()
        shown = f"{value:.2%}" if row["statistic"] == "sigma/mean" else f"{number(row, value)} {row.get('unit', '')}"
        lines.append([row["name"], row.get("about", ""), where, shown.strip()])
    return _table(["Row", "Figure", "Over", "Value"], lines)


# PLOTS

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _figure(pyplot, run):
    figure, axes = pyplot.subplots(figsize=PLOT_SIZE_IN, dpi=PLOT_DPI)
    figure.text(0.01, 0.01, f"From {run}", fontsize=5.5, color="0.35")
    return figure, axes


def _save(pyplot, figure, axes, path):
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.legend(fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(path, metadata={"Software": None})
    pyplot.close(figure)


def frequency_plots(sweeps, noise, hertz, rows, run, folder):
    """S21, S11, S22 and NF over frequency at each corner; sweeps and noise map corners to data."""
    pyplot = _pyplot()
    limits = {row["figure"]: row for row in rows if not row.get("stretch") and not row.get("samples")}
    written = []
    for name, (row, column) in (("s21", (1, 0)), ("s11", (0, 0)), ("s22", (1, 1))):
        figure, axes = _figure(pyplot, run)
        for corner, (frequency, s) in sweeps.items():
            keep = (frequency >= PLOT_SPAN_HZ[0]) & (frequency <= PLOT_SPAN_HZ[1])
            axes.plot(frequency[keep] / 1e9, 20 * np.log10(np.abs(s[keep, row, column])), label=corner, linewidth=1.2)
        _mark(axes, limits.get(f"sp.{name}_db"), hertz)
        axes.set_xlabel("Frequency (GHz)")
        axes.set_ylabel(f"|S{name[1:]}| (dB)")
        _save(pyplot, figure, axes, folder / f"{name}.png")
        written.append(f"{name}.png")
    figure, axes = _figure(pyplot, run)
    for corner, (frequency, nf_db) in noise.items():
        axes.plot(frequency / 1e9, nf_db, label=corner, linewidth=1.2)
    _mark(axes, limits.get("noise.nf_db"), hertz)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel("NF (dB)")
    _save(pyplot, figure, axes, folder / "nf.png")
    written.append("nf.png")
    return written


def _mark(axes, row, hertz):
    axes.axvline(hertz / 1e9, color="0.5", linewidth=0.8, linestyle=":")
    if row:
        for key in ("min", "max"):
            if key in row:
                axes.plot([hertz / 1e9], [row[key]], marker="v" if key == "max" else "^", color="black",
                          linestyle="none", label=f"limit at {hertz / 1e9:g} GHz")


def power_points(iip3, points):
    """The IM3 side that sets the IIP3, and the IIP3 that the points give for it."""
    low = points["low"]
    found = {side: low["level"] + (low["output"] - low[f"im3_{side}"]) / 2 for side in ("lower", "upper")}
    side = min(found, key=found.get)
    if abs(found[side] - iip3) > 1e-3:
        raise DatasheetError(f"the two-tone points give an IIP3 of {found[side]:.3f} dBm, the run {iip3:.3f} dBm")
    return side, found[side]


def power_plot(iip3, points, run, folder, name="power.png", output="output",
               xlabel="Input power per tone (dBm, available)", ylabel="Output power per tone (dBm)"):
    pyplot = _pyplot()
    side, iip3 = power_points(iip3, points)
    low = points["low"]
    gain = low["output"] - low["level"]
    span = np.array([low["level"] - 10, iip3 + 5])
    figure, axes = _figure(pyplot, run)
    axes.plot(span, span + gain, color="C0", linewidth=1, label=f"{output}, slope 1")
    axes.plot(span, 3 * span - 2 * iip3 + gain, color="C3", linewidth=1, label=f"IM3 ({side}), slope 3")
    for level in ("low", "high"):
        point = points[level]
        axes.plot(point["level"], point["output"], "o", color="C0")
        axes.plot(point["level"], point[f"im3_{side}"], "s", color="C3")
    axes.axvline(iip3, color="0.5", linewidth=0.8, linestyle=":", label=f"IIP3 {iip3:.2f} dBm")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    _save(pyplot, figure, axes, folder / name)
    return name


# SHEET

def _lef_size(path=LEF):
    try:
        for line in Path(path).read_text().splitlines():
            words = line.split()
            if words[:1] == ["SIZE"] and len(words) >= 4 and words[2] == "BY":
                return float(words[1]), float(words[3])
    except (OSError, ValueError):
        pass
    raise DatasheetError(f"{path}: no SIZE line")


def _pins(path=LEF, expected=PINS):
    found, name = {}, None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}") from None
    for line in lines:
        words = line.replace(";", "").split()
        if words[:1] == ["PIN"]:
            name = words[1]
            found[name] = {}
        elif name and words[:1] in (["DIRECTION"], ["USE"]):
            found[name][words[0].lower()] = words[1].lower()
        elif words[:1] == ["END"] and words[1:] == [name]:
            name = None
    if set(found) != set(expected):
        raise DatasheetError(f"{path}: pins {sorted(found)}, expected {sorted(expected)}")
    return found


def _mim_pf(cap):
    return design.mim_capacitance(cap["width_um"], cap["length_um"], cap["count"]) * 1e12


def sheet(run, rows, corners, values, sizes, parameters, power, plots, extracted):
    lines = []
    add = lines.append
    hertz = sizes["block"]["frequency_ghz"] * 1e9
    width, height = _lef_size()
    spiral, pad, lead = sizes["spiral"], sizes["pad"], sizes["lead"]
    names = [corner["name"] for corner in corners]
    stated = design.Inputs(frequency=hertz, spiral_q=spiral["q"])
    dc = {name: design.spiral_resistance(stated, spiral[name] * 1e-9)
          for name in ("lg_nh", "ls_nh", "l1_nh", "l2_nh", "l3_nh")}
    supply = next(row for row in rows if row["name"] == "idd")

    add(f"# {CELL}: 5.4 GHz low-noise amplifier on IHP SG13G2")
    add("")
    add(f"{CELL} is a two-stage LNA for 5.4 GHz receivers, supplied from {sizes['block']['vdd']:g} V. A common-source "
        "stage with inductive degeneration (M1) drives, through a coupling capacitor, a common-gate stage (M2). Each "
        "stage has an LC tank at its drain, and both are biased by current mirrors from rppd references. The spirals "
        "and the bond pads are outside the cell.")
    add("")
    typical = {row: handover.figure(values, row, "tt") for row in ("s21", "nf", "iip3", "idd")}
    add(f"At tt the block gives {typical['s21']:.1f} dB of gain with a noise figure of {typical['nf']:.2f} dB and an "
        f"IIP3 of {typical['iip3']:.1f} dBm, from {typical['idd']:.2f} mA.")
    add("")
    add(f"Every figure on this sheet comes from {run}, on the netlist that Magic extracted from the layout "
        f"{extracted}. The sheet, its plots, the Touchstone files and the behavioural model were written from "
        f"that run by `{COMMAND}` (`make datasheet`).")
    add("")

    add("## Pins")
    add("")
    pins = _pins()
    add(_table(["Pin", "Direction", "Use", "Function"],
               [[name, pins[name].get("direction", ""), pins[name].get("use", ""), PINS[name]] for name in PINS]))
    add("")

    add("## Conditions of use")
    add("")
    add("The figures hold with the block connected as the benches connect it:")
    add("")
    add(f"- Lg {spiral['lg_nh']:g} nH from the RFIN pad to RFIN, Ls {spiral['ls_nh']:g} nH from S1 and L2 "
        f"{spiral['l2_nh']:g} nH from S2 to VSS, L1 {spiral['l1_nh']:g} nH from VDD to D1 and L3 "
        f"{spiral['l3_nh']:g} nH from VDD to D2. Each spiral is the stated lumped model of models/spiral.lib with a "
        f"Q of {spiral['q']:g} at {hertz / 1e9:g} GHz. The model's series resistance holds down to DC: "
        f"{dc['lg_nh']:.1f} ohm in Lg, {dc['ls_nh']:.1f} ohm in Ls, {dc['l1_nh']:.1f} ohm in L1, "
        f"{dc['l2_nh']:.1f} ohm in L2 and {dc['l3_nh']:.1f} ohm in L3. The bias depends on it, because the sources "
        "of M1 and M2 return to VSS through Ls and L2. Spirals of lower DC resistance raise the supply current: "
        f"at ff_hot, spirals with the DC resistance of a metal winding take it above the specification's "
        f"{supply['max']:g} {supply['unit']}.")
    add(f"- A bond pad at RFIN and at RFOUT, {pad['capacitance_ff']:g} fF in series with {pad['resistance_ohm']:g} "
        "ohm to VSS (models/pad.lib).")
    add(f"- The supply reaches VDD through a lead of {lead['vdd_nh']:g} nH and VSS returns through a lead of "
        f"{lead['vss_nh']:g} nH, each with 0.1 ohm. Cdec ({_mim_pf(sizes['cap']['Cdec']):.1f} pF of MIM) is inside "
        "the cell between VDD and VSS.")
    add(f"- 50 ohm source and load, returned to the die ground beside the pads. The rows named *_shared_return hold "
        f"with both ports returned through a shared ground of {lead['shared_return_nh'] * 1e3:g} pH, the most the "
        "block allows.")
    add("")
    add(_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors", "Capacitors"],
               [[corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                 corner.get("res", "typical"), corner.get("cap", "typical")] for corner in corners]))
    add("")

    add("## Performance")
    add("")
    add("Every row of the specification at the four corners, with the corner of least margin.")
    add("")
    add(corner_table(rows, values, corners, stretch=False))
    add("")
    add("Goals beyond the specification, printed by the sign-off and binding nothing:")
    add("")
    add(corner_table(rows, values, corners, stretch=True))
    add("")

    add("## Mismatch")
    add("")
    add("Monte Carlo with fixed seeds at tt, on the extracted netlist.")
    add("")
    add(mismatch_table(rows, values))
    add("")
    add(spread_table(rows, values))
    add("")

    add("## Area")
    add("")
    area = width * height
    add(f"The cell is {width:.2f} um by {height:.2f} um, {area:.0f} um2, without the spirals and pads.")
    add("")

    add("## Plots")
    add("")
    captions = {"s21.png": "S21 at the four corners", "s11.png": "S11 at the four corners",
                "s22.png": "S22 at the four corners", "nf.png": "Noise figure at the four corners",
                "power.png": "Output and IM3 power per tone against input power at tt"}
    for name in plots:
        add(f"![{captions[name]}]({PLOTS}/{name})")
        add("")
    side, iip3 = power
    add(f"The points of the power plot are the two levels of the two-tone bench at tt, and the lines run through "
        f"the low level with slopes 1 and 3. They cross at the IIP3 of the {side} IM3 product, {iip3:.2f} dBm.")
    add("")

    add("## Views")
    add("")
    add(_table(["File", "View"], [
        ["netlist/lna_core.spice", "schematic netlist, from xschem"],
        ["views/lna_core.lef", "abstract for placement, from Magic"],
        [f"views/lna_core_{{{','.join(names)}}}.s2p", "S-parameters from the RFIN pad to the RFOUT pad, "
                                                        "0.5 GHz to 20 GHz, Touchstone"],
        [f"views/{VALUES}", "the run's values.csv, the source of the tables above"],
        ["views/lna_core.va", "behavioural model in Verilog-A"],
    ]))
    add("")
    add("### Behavioural model")
    add("")
    add(f"`{behavioural.MODULE}` stands for the block from the RFIN pad to the RFOUT pad, spirals and pads included, "
        "with VDD and VSS. `make views` compiles it with OpenVAF into build/views/lna_core.osdi, which an ngspice "
        "deck loads with `pre_osdi`:")
    add("")
    add("```")
    add("nlna rfin_pad rfout_pad vdd vss lna_model")
    add(f".model lna_model {behavioural.MODULE}")
    add("```")
    add("")
    add("Each port is 50 ohm in series with a source driven by its outgoing wave, so the S-parameters at "
        f"{hertz / 1e9:g} GHz are those of tt. Away from {hertz / 1e9:g} GHz every S-parameter falls off as a "
        "fourth-order band-pass of the stated bandwidth, so the input and output tend to 50 ohm out of band, "
        "unlike the block. A noise voltage in series with the input gives the NF from a 50 ohm source, and Fmin "
        "and the optimum source are not modelled. A tanh on the forward wave gives the IIP3 and a soft output "
        "limit. The supply current scales with the supply voltage, and nothing else follows the supply or the "
        f"temperature. The RF ports are DC-blocked by {behavioural.DC_BLOCK_F * 1e9:g} nF. Its parameters, at tt:")
    add("")
    units = {name: unit for name, _, unit in behavioural.PARAMETERS}
    add(_table(["Parameter", "Value", "Unit"], [[name, f"{value:.6g}", units[name]] for name, value in parameters.items()]))
    add("")
    add("tests/test_behavioural.py runs the sp, noise and ip3 benches of the model (benches/lna_core/model_*.sp) and holds "
        "its S21, S11, NF and IIP3 within 0.5 dB of the tt column above.")
    add("")
    return "\n".join(lines)


# COMMAND

def write(folder, views=VIEWS, config=CONFIG, record_path=sizing.RECORD_PATH, tree=None):
    """Every hand-over file from the run in folder; returns the paths written."""
    folder = Path(folder)
    run = handover.run_name(folder, tree=tree)
    corners, rows = specification(config)
    extracted = extraction(config)
    names = [corner["name"] for corner in corners]
    source = folder / "spec/values.csv"
    values, _ = handover.read_values(source)
    try:
        sizes = record.load(record_path)
    except record.RecordError as error:
        raise DatasheetError(str(error)) from None
    hertz = sizes["block"]["frequency_ghz"] * 1e9

    sweeps = {name: handover.read_sweep(folder / f"spec/sp/{name}/sp_sweep.txt") for name in names}
    noise = {name: handover.read_noise(folder / f"spec/noise/{name}/nf_sweep.txt") for name in names}
    iip3, points = handover.read_power(folder / "spec/ip3/tt/post.log")
    for name in names:
        _agree(values, "nf", name, handover.at(*noise[name], hertz))
    _agree(values, "iip3", "tt", iip3)
    parameters = behavioural.parameters(values, *sweeps["tt"], hertz)

    views = Path(views)
    (views / PLOTS).mkdir(parents=True, exist_ok=True)
    written = []
    (views / VALUES).write_text(source.read_text())
    written.append(views / VALUES)
    for name, (frequency, s) in sweeps.items():
        path = views / f"lna_core_{name}.s2p"
        path.write_text(handover.touchstone_text(frequency, s, [
            f"lna_core from the RFIN pad to the RFOUT pad at {name}, spirals and pads included",
            f"Written by '{COMMAND}'; do not edit.", f"from {run}"]))
        written.append(path)
    model = behavioural.generate(views / VALUES, views / "lna_core_tt.s2p", record_path)
    (views / "lna_core.va").write_text(model)
    written.append(views / "lna_core.va")

    plots = frequency_plots(sweeps, noise, hertz, rows, run, views / PLOTS)
    plots.append(power_plot(iip3, points, run, views / PLOTS))
    written += [views / PLOTS / name for name in plots]
    text = sheet(run, rows, corners, values, sizes, parameters, power_points(iip3, points), plots, extracted)
    (views / SHEET).write_text(text)
    written.append(views / SHEET)
    return written


def _agree(values, row, where, value):
    listed = handover.figure(values, row, where)
    if abs(listed - value) > 1e-3:
        raise DatasheetError(f"{row} at {where} is {listed:.4f} in the values and {value:.4f} in the bench's output")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhatura_sizer.datasheet")
    parser.add_argument("folder", type=Path, help=f"the signoff run, build/signoff/NAME with NAME one of {', '.join(RUNS)}")
    parser.add_argument("--views", type=Path, default=VIEWS, help="where the hand-over files go (default views/)")
    parser.add_argument("--tree", type=Path, help="the project the run was made in, for a run folder copied out "
                                                  "of it (default the one above build/signoff/NAME)")
    args = parser.parse_args(argv)
    name = args.folder.name
    try:
        if name not in RUNS:
            raise DatasheetError(f"{args.folder}: no datasheet is written from a run named {name!r}; "
                                 f"known: {', '.join(RUNS)}")
        if not args.folder.is_dir():
            raise DatasheetError(f"no run folder {args.folder}; 'signoff run signoff/{name}.toml' writes it")
        if name == "lna":
            written = write(args.folder, args.views, tree=args.tree)
        else:
            from .mixer import datasheet as mixer_sheet
            written = mixer_sheet.write(args.folder, args.views, tree=args.tree)
    except (DatasheetError, handover.HandoverError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    for path in written:
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
