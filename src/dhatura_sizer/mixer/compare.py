"""The mixer's equations of a sizing record held against ngspice on its idealised netlist."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import ngspice, two_tone
from . import design, idealised, spectrum, switch
from . import noise as bench_noise

ROOT = Path(__file__).resolve().parents[3]
RECORD = ROOT / "design/mixer_core.sizing.toml"
LIMITS = ROOT / "signoff/mixer.limits.toml"
BENCHES = ROOT / "benches/mixer_core"

# BOUNDS
BOUNDS = {"conv_gain_db": (1.0, "gain"), "nf_dsb_db": (1.0, "NF"), "iip3_dbm": (3.0, "IIP3")}

PARTS = {"conversion": "conv_gain_db", "noise": "nf_dsb_db", "two tones": "iip3_dbm"}


class ComparisonError(Exception):
    pass


def predicted(inputs, sizes, device, temperature_c):
    state, model = design.predict(inputs, sizes, device)
    return dict(conv_gain_db=state["conv_gain_db"], nf_dsb_db=model.noise_figure_db(temperature_c),
                iip3_dbm=model.iip3_dbm(), bias_v=state["bias_v"])


def conversion(folder, corner, netlist, device, sizes):
    ngspice.run(ngspice.bench(BENCHES / "conversion.sp", corner, netlist), folder)
    return spectrum.analyse(folder)["conv_gain_db"]


def intercept(folder, corner, netlist, device, sizes):
    values = ngspice.run(ngspice.bench(BENCHES / "ip3.sp", corner, netlist), folder,
                         ("two_tone_emf_high", "two_tone_emf_low"))
    found = two_tone.analyse(folder, values["two_tone_emf_high"], values["two_tone_emf_low"], grid=two_tone.MIXER)
    return found["iip3_dbm"]


def noise(folder, corner, netlist, device, sizes):
    return bench_noise.mixer_figures(netlist, corner, device, sizes.fingers, folder)["nf_dsb_db"]


RUNNERS = {"conversion": conversion, "noise": noise, "two tones": intercept}


def simulate(name, folder, record=RECORD, limits=LIMITS, parts=tuple(PARTS)):
    """ngspice's figures of the idealised netlist of a record at one corner, beside the tool's."""
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        raise ComparisonError(f"no part {', '.join(unknown)}; known: {', '.join(PARTS)}")
    corner = ngspice.corners(limits)[name]
    device = switch.characterise_corners([name], Path(folder) / "characterise", limits, workers=1)[name]
    inputs, sizes = idealised.read(record)
    folder = Path(folder) / name
    netlist = idealised.write(folder / "mixer_core.spice", inputs, sizes, device)
    simulated, errors = {}, {}
    for part in parts:
        # A run that fails is kept as the reason of its missing figure, so the other corners still run.
        try:
            simulated[PARTS[part]] = RUNNERS[part](folder / part.replace(" ", "_"), corner, netlist, device, sizes)
        except (ngspice.SimulationError, two_tone.MeasurementError, switch.SwitchError, ComparisonError) as error:
            errors[PARTS[part]] = str(error)
    return dict(simulated=simulated, errors=errors, predicted=predicted(inputs, sizes, device, corner["temp"]))


def misses(case, keys=tuple(BOUNDS)):
    """Every bound of the named figures that a case misses, as sentences; a figure that ngspice did not
    give is a miss."""
    found = []
    for key in keys:
        bound, label = BOUNDS[key]
        if key not in case["simulated"]:
            reason = case.get("errors", {}).get(key, "not run")
            found.append(f"{label}: no figure from ngspice ({reason})")
            continue
        error = case["predicted"][key] - case["simulated"][key]
        if not math.isfinite(error) or abs(error) > bound:
            found.append(f"{label} off by {error:+.2f} dB, past the {bound:g} dB bound")
    return found


def run(names, folder, record=RECORD, limits=LIMITS, workers=2, parts=tuple(PARTS)):
    """Every named corner, each in its own run folders."""
    folder = Path(folder)
    corners = ngspice.corners(limits)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise ngspice.SimulationError(f"no corner {', '.join(unknown)} in {limits}; known: {', '.join(corners)}")
    # The switch tables are made before the cases start, so that no two cases write one cache file.
    switch.characterise_corners(sorted(set(names)), folder / "characterise", limits, workers)
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {name: pool.submit(simulate, name, folder, record, limits, parts) for name in names}
        return {name: job.result() for name, job in jobs.items()}


def table(results):
    keys = tuple(BOUNDS)
    lines = ["corner    gain (dB)         NF DSB (dB)       IIP3 (dBm)",
             "          " + "tool   ngspice    " * len(keys)]
    for name, case in results.items():
        ours, theirs = case["predicted"], case["simulated"]
        lines.append(f"{name:8s}" + "".join(
            f"  {ours[key]:6.2f}  {theirs[key]:7.2f}" if key in theirs else f"  {ours[key]:6.2f}  {'':7s}"
            for key in keys))
    return "\n".join(lines)
