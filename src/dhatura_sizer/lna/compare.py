"""The equations of a sizing record held against ngspice on its idealised netlist."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from .. import characterise, ngspice, two_tone
from . import design, idealised, sizing

BOLTZMANN = 1.380649e-23
T0 = 290.0

# BOUNDS
GAIN_DB = 1.5
S11_DB = 3.0
NF_DB = 0.5
IIP3_DB = 2.0
TERM_FACTOR = 2.0   # each NF term within this factor of ngspice's
TERM_SHARE = 0.10   # of F - 1, the least term that is held

# NF TERMS
# ngspice's noise generators grouped as the terms of the tool's printout. The gate resistance of M1
# is an input loss in the tool. The output side (Rout, the output pad, Rb2) has no term.
GROUPS = (
    ("input losses", re.compile(r"^onoise_(r\.(xlg|xls|xpadin)\.\w+|rb1_\w+|n\.xm1_\d+\.nsg13_lv_nmos_rgate)$")),
    ("M1", re.compile(r"^onoise_n\.xm1_\d+\.nsg13_lv_nmos_\w+$")),
    ("M2", re.compile(r"^onoise_n\.xm2_\d+\.nsg13_lv_nmos_\w+$")),
    ("interstage tanks", re.compile(r"^onoise_r\.(xl1|xl2)\.\w+$")),
    ("load tank", re.compile(r"^onoise_r\.xl3\.\w+$")),
    ("output side", re.compile(r"^onoise_(rout_\w+|rb2_\w+|r\.xpadout\.\w+)$")),
)
# The generators of each element; an element's own total is not summed again.
GENERATOR = re.compile(r"_(thermal|1overf|idid|ididedge|igig|igs|igd|ibs|ibd|flicker|rgate|rdrain|rsource|rbulk|"
                       r"rwell|rjund|rjuns)$")

FREQUENCY = "5.4e9"
# The noise bench holds this same line.
NF_LINE = f"let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * {BOLTZMANN:.7g} * {T0:g} * 50))"


class ComparisonError(Exception):
    pass


def case_name(corner, quality):
    return f"{corner}-q{quality:g}"


def sp_control():
    return ["op", "let idd_ma = -i(vdd) * 1000", "print idd_ma", "sp lin 3 5.3e9 5.5e9",
            f"meas sp s21_db find vdb(s_2_1) at={FREQUENCY}", f"meas sp s11_db find vdb(s_1_1) at={FREQUENCY}"]


def noise_control():
    # Noiseless 50 ohm terminations: everything but the source is at the corner's temperature,
    # and the source is referred to 290 K by F = 1 + Svin / (4 k 290 K 50 ohm).
    return [f"noise v(out) vsource lin 1 {FREQUENCY} {FREQUENCY} 1", NF_LINE,
            "let noise_gain = onoise_spectrum / inoise_spectrum",
            "print nf_db noise_gain", "setplot noise1", "print all"]


def noise_terms(values):
    """ngspice's noise generators, grouped as the tool's terms, each over the source's noise at 290 K."""
    gain = values["noise_gain"]
    source = gain ** 2 * 4 * BOLTZMANN * T0 * 50
    terms = {name: 0.0 for name, _ in GROUPS}
    counted = 0
    for key, value in values.items():
        if not key.startswith("onoise_") or not GENERATOR.search(key):
            continue
        for name, pattern in GROUPS:
            if pattern.match(key):
                terms[name] += value ** 2 / source
                counted += 1
                break
        else:
            raise ComparisonError(f"noise generator {key} belongs to no term")
    if counted == 0:
        raise ComparisonError("ngspice printed no noise generators")
    return terms


def predicted(inputs, sizes, device, gates):
    state = design.predict(inputs, sizes, device, gates)
    return dict(s21_db=state["s21_db"], s11_db=state["s11_db"], nf_db=state["nf_db"], iip3_dbm=state["iip3_dbm"],
                nf_terms=dict(state["nf_terms"]), idd_ma=state["id1_ma"] + state["id2_ma"])


PARTS = ("small-signal", "two tones")


def simulate(name, quality, folder, record=sizing.RECORD_PATH, limits=ngspice.LIMITS, parts=PARTS):
    """ngspice's S21 and NF (with its terms), or its IIP3, or both, of the idealised netlist of a
    record at one corner, beside the tool's prediction."""
    unknown = [part for part in parts if part not in PARTS]
    if unknown:
        raise ComparisonError(f"no part {', '.join(unknown)}; known: {', '.join(PARTS)}")
    folder = Path(folder) / case_name(name, quality)
    corner = ngspice.corners(limits)[name]
    inputs, sizes = sizing.read(record)
    inputs = replace(inputs, spiral_q=quality)
    result = characterise.characterise([name], Path(folder).parent / "characterise", inputs.finger_width_um, limits,
                                       workers=1)
    device = design.corner_device(result[name])
    gates = idealised.reference_gates(corner, inputs, sizes, folder / "references")

    def deck(title, ports, control):
        return idealised.deck(f"lna_core idealised, {name}, Q = {quality:g}, {title}", corner, inputs, sizes, device,
                              gates, ports, control)

    simulated = {}
    if "small-signal" in parts:
        sp = ngspice.run(deck("S-parameters", ["vport1 in 0 dc 0 ac 1 portnum 1 z0 50",
                                               "vport2 out 0 dc 0 ac 1 portnum 2 z0 50"], sp_control()),
                         folder / "sp", ("idd_ma", "s21_db", "s11_db"))
        noise = ngspice.run(deck("noise", ["vsource emf 0 dc 0 ac 1", "rsource emf in 50 noisy=0",
                                           "rload out 0 50 noisy=0"], noise_control()),
                            folder / "noise", ("nf_db", "noise_gain"))
        simulated.update(s21_db=sp["s21_db"], s11_db=sp["s11_db"], idd_ma=sp["idd_ma"], nf_db=noise["nf_db"],
                         nf_terms=noise_terms(noise))
    if "two tones" in parts:
        ip3 = ngspice.run(deck("two tones", [*two_tone.source_card("in"), "rload out 0 50"],
                               two_tone.control_lines("out", grid=two_tone.LNA_COMPARISON)),
                          folder / "ip3", ("two_tone_emf_high", "two_tone_emf_low"))
        tones = two_tone.analyse(folder / "ip3", ip3["two_tone_emf_high"], ip3["two_tone_emf_low"],
                                 grid=two_tone.LNA_COMPARISON)
        simulated.update(iip3_dbm=tones["iip3_dbm"], two_tone=tones)
    return dict(simulated=simulated, predicted=predicted(inputs, sizes, device, gates), gates=gates)


def misses(case):
    """Every bound that a case misses, as sentences; a figure that ngspice did not give is left out."""
    found = []
    for key, bound, label in (("s21_db", GAIN_DB, "gain"), ("s11_db", S11_DB, "S11"), ("nf_db", NF_DB, "NF"),
                              ("iip3_dbm", IIP3_DB, "IIP3")):
        if key not in case["simulated"]:
            continue
        error = case["predicted"][key] - case["simulated"][key]
        if not math.isfinite(error) or abs(error) > bound:
            found.append(f"{label} off by {error:+.2f} dB, past the {bound:g} dB bound")
    return found


def term_misses(case):
    """NF terms that differ from ngspice's by more than TERM_FACTOR, where either is a tenth of F - 1."""
    ours, theirs = case["predicted"]["nf_terms"], case["simulated"]["nf_terms"]
    excess = 10 ** (case["simulated"]["nf_db"] / 10) - 1
    found = []
    for name in ours:
        if name not in theirs:
            raise ComparisonError(f"the tool's NF term {name} has no group of ngspice generators")
        if max(ours[name], theirs[name]) < TERM_SHARE * excess:
            continue
        if theirs[name] <= 0 or not 1 / TERM_FACTOR <= ours[name] / theirs[name] <= TERM_FACTOR:
            found.append(f"NF term {name}: {ours[name]:.4f} predicted, {theirs[name]:.4f} in ngspice")
    return found


def run(names, qualities, folder, record=sizing.RECORD_PATH, limits=ngspice.LIMITS, workers=2, parts=PARTS):
    """Every case of the named corners and spiral qualities, each in its own run folders."""
    folder = Path(folder)
    corners = ngspice.corners(limits)
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise ngspice.SimulationError(f"no corner {', '.join(unknown)} in {limits}; known: {', '.join(corners)}")
    # One characterisation run per corner before the cases start, so that no two cases write the
    # same cache file.
    inputs, _ = sizing.read(record)
    characterise.characterise(sorted(set(names)), folder / "characterise", inputs.finger_width_um, limits, workers)
    cases = [(name, quality) for name in names for quality in qualities]
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {case: pool.submit(simulate, *case, folder, record, limits, parts) for case in cases}
        return {case: job.result() for case, job in jobs.items()}


def table(results):
    keys = ("s21_db", "s11_db", "nf_db", "iip3_dbm")
    lines = ["case              S21 (dB)          S11 (dB)          NF (dB)           IIP3 (dBm)",
             "                  " + "tool   ngspice    " * len(keys)]
    for (name, quality), case in results.items():
        ours, theirs = case["predicted"], case["simulated"]
        lines.append(f"{case_name(name, quality):16s}" + "".join(
            f"  {ours[key]:6.2f}  {theirs[key]:7.2f}" if key in theirs else f"  {ours[key]:6.2f}  {'':7s}"
            for key in keys))
    return "\n".join(lines)
