"""dhatura-sizer command line."""

import argparse
import os
import sys
from pathlib import Path

from dataclasses import replace

from . import characterise, device, ngspice, record, two_tone
from .lna import compare, design, idealised, sizing

ROOT = Path(__file__).resolve().parents[2]
RECORD = sizing.RECORD_PATH


def characterise_table(results, fits, points):
    header = ("corner", "mu0Cox uA/V2", "Theta 1/V", "lambda 1/V", "Vth V", "rms error",
              "Vgs V", "Id uA", "Cgs fF", "Cgd fF", "gm mS", "gds uS", "gamma/alpha")
    rows = []
    for name in results:
        fit, point = fits[name], points[name]
        rows.append((name, f"{fit.mu0cox * 1e6:.1f}", f"{fit.theta:.3f}", f"{fit.lam:.3f}", f"{fit.vth:.3f}",
                     f"{fit.residual:.2%}", f"{point['vgs']:.4f}", f"{point['ids'] * 1e6:.1f}",
                     f"{point['cgs'] * 1e15:.3f}", f"{point['cgd'] * 1e15:.3f}", f"{point['gm'] * 1e3:.4f}",
                     f"{point['gds'] * 1e6:.2f}", f"{point['gamma_alpha']:.3f}"))
    widths = [max(len(str(row[index])) for row in [header, *rows]) for index in range(len(header))]
    lines = ["  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)) for row in [header, *rows]]
    return "\n".join(lines)


def run_characterise(arguments):
    sizes = record.load(arguments.record)
    width = sizes["mos"]["M1"]["finger_width_um"]
    names = arguments.corner or list(ngspice.corners(arguments.limits))
    results = characterise.characterise(names, arguments.folder, width, arguments.limits, arguments.workers)
    fits = {name: device.fit_corner(result) for name, result in results.items()}
    points = {name: device.operating_point(result) for name, result in results.items()}
    print(f"sg13_lv_nmos, one finger of {width:g} um by {characterise.FINGER_LENGTH_UM:g} um as in the extracted "
          f"netlist; Eq. 38 fitted for Vod {device.VOD_MIN:g} to {device.VOD_MAX:g} V and Vds from "
          f"{device.VDS_MIN:g} V; operating point at Id = {characterise.BIAS_CURRENT_PER_FINGER_A * 1e6:g} uA "
          f"and Vds at the corner's supply; gamma/alpha from .noise at "
          f"{characterise.NOISE_FREQUENCY_HZ / 1e9:g} GHz")
    print(characterise_table(results, fits, points))
    for name, fit in fits.items():
        if fit.at_bound:
            print(f"Eq. 38 fit at {name}: {', '.join(fit.at_bound)} ends at a bound of its range, an undecided fit")
    return 0


def spec_limits(path):
    table = ngspice.read_toml(path)
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    limits = {}
    for name, key in (("s21", "min"), ("nf", "max"), ("idd", "max"), ("s11", "max"), ("iip3", "min")):
        if name not in rows or key not in rows[name]:
            raise ngspice.SimulationError(f"{path}: no {key} of the row {name}")
        limits[name] = float(rows[name][key])
    return limits


def fault_lines(inputs, sizes, devices, limits):
    lines = ["spec faults (predicted, with the catch margin past the limit):"]
    half = replace(sizes, m1=sizes.m1 // 2)
    for name in devices:
        state = design.predict(inputs, half, devices[name])
        lines.append(f"  m1_half_width at {name:7s}: S21 {state['s21_db']:6.2f} dB ({limits['s21'] - state['s21_db']:+.2f}), "
                     f"NF {state['nf_db']:5.2f} dB ({state['nf_db'] - limits['nf']:+.2f})")
    ratio = replace(sizes, diode1_width_um=fault_diode_width(sizes))
    for name in devices:
        state = design.predict(inputs, ratio, devices[name])
        lines.append(f"  mirror_ratio  at {name:7s}: idd {state['idd_ma']:5.2f} mA ({state['idd_ma'] - limits['idd']:+.2f})")
    return lines


def fault_diode_width(sizes):
    """M3's finger width in tests/faults/mirror_ratio.patch: 1.5 times narrower, M4 left alone."""
    return round(sizes.diode1_width_um / 1.5, 2)


def run_size(arguments):
    limits = spec_limits(arguments.spec)
    table = ngspice.corners(arguments.spec)
    names = arguments.corner or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise ngspice.SimulationError(f"no corner {', '.join(unknown)} in {arguments.spec}; known: {', '.join(table)}")
    if "tt" not in table:
        raise ngspice.SimulationError(f"{arguments.spec}: the design corner tt is missing")
    inputs = design.Inputs()
    # Every corner of the specification judges the design; the fault's narrower diode needs its own finger.
    corners = list(table)
    results = characterise.characterise(corners, arguments.folder, inputs.finger_width_um, arguments.spec,
                                        arguments.workers)
    narrow = characterise.characterise(corners, Path(arguments.folder) / "narrow",
                                       fault_diode_width(design.Sizes(0, 0, 0, 0, 0, 0, 0, 0, 0)), arguments.spec,
                                       arguments.workers)
    devices = {name: design.corner_device(results[name], others=(narrow[name],)) for name in corners}
    for line in fit_notes(devices):
        print(line)
    chosen = design.design(inputs, devices, limits)
    sizes = sizing.snapped(chosen.sizes)

    print("\nsizing:")
    print(f"  M1 {sizes.m1} x {inputs.finger_width_um:g} um, M2 {sizes.m2} x {inputs.finger_width_um:g} um, "
          f"M3 {sizes.m3}, M4 {sizes.m4} fingers, L {inputs.length_um:g} um")
    print(f"  Lg {sizes.lg * 1e9:.2f} nH, Ls {sizes.ls * 1e9:.2f} nH, L1 {sizes.l1 * 1e9:.2f} nH, "
          f"L2 {sizes.l2 * 1e9:.2f} nH, L3 {sizes.l3 * 1e9:.2f} nH")
    print(f"  C3 {sizes.c3 * 1e15:.1f} fF, Cm {sizes.cm * 1e15:.1f} fF, Rref1 {sizes.rref1_um:.2f} um, "
          f"Rref2 {sizes.rref2_um:.2f} um")
    print("\npredicted (the method's equations with our corrections; NF referred to 290 K):")
    print("  corner    idd (mA)  S21 (dB)  S11 (dB)  NF (dB)  IIP3 (dBm)  Eq. 47 (dBm)")
    states = {}
    for name in corners:
        state = design.predict(inputs, sizes, devices[name])
        states[name] = state
        if name in names:
            print(f"  {name:8s}  {state['idd_ma']:8.2f}  {state['s21_db']:8.2f}  {state['s11_db']:8.2f}  "
                  f"{state['nf_db']:7.2f}  {state['iip3_dbm']:10.2f}  {state['iip3_eq47_dbm']:12.2f}")
    for name in names:
        print(f"NF terms at {name} (noise factor over the source's):")
        for term, value in states[name]["nf_terms"].items():
            print(f"  {term:18s} {value:.4f}")
        print(f"IIP3 of each stage alone at {name}: " + ", ".join(
            f"{stage} {value:.2f} dBm" for stage, value in states[name]["iip3_stages"].items()))
    print(f"correlation c = {inputs.correlation.imag:g}j, delta and kappa at the long-channel values")
    rows = design.judge(states, limits, design.Margins())
    missed = design.misses(rows, limits)
    print("worst corner of each binding row, against the limit with its margin:")
    for name, row in rows.items():
        print(f"  {name:5s} {row.value:8.2f} {design.UNITS[name]:3s} at {row.corner:8s} target {row.target:g} "
              f"{'met' if row.slack >= 0 else 'MISSED'}")
    for line in missed:
        print(f"predicted miss: {line}")
    print(design.UNJUDGED)
    for line in fault_lines(inputs, sizes, {name: devices[name] for name in names}, limits):
        print(line)
    sizing.write(arguments.record, sizing.text(inputs, sizes, missed))
    print(f"wrote {arguments.record}")
    return 0


def fit_notes(devices):
    notes = []
    for name, device_data in devices.items():
        if device_data.fit.at_bound:
            notes.append(f"Eq. 38 fit at {name}: {', '.join(device_data.fit.at_bound)} at a bound of its range "
                         "(an undecided fit). It steers only the finger counts of steps 2 and 3; no predicted "
                         "figure uses Eq. 38, which takes currents, gm, gds and the Taylor coefficients from the kit.")
    return notes


def run_compare(arguments):
    names = arguments.corner or list(ngspice.corners(arguments.limits))
    qualities = arguments.quality or list(idealised.QUALITIES)
    results = compare.run(names, qualities, arguments.folder, arguments.record, arguments.limits, arguments.workers)
    print(f"the record's equations against ngspice on its idealised netlist; bounds {compare.GAIN_DB:g} dB on gain, "
          f"{compare.S11_DB:g} dB on S11, {compare.NF_DB:g} dB on NF, {compare.IIP3_DB:g} dB on IIP3")
    print(compare.table(results))
    failed = 0
    for case, result in results.items():
        for line in compare.misses(result) + compare.term_misses(result):
            print(f"{compare.case_name(*case)}: {line}")
            failed = 1
    return failed


BLOCKS = ("lna_core", "mixer_core")


def size_parser():
    parser = argparse.ArgumentParser(prog="dhatura-sizer size lna_core",
                                     description="size lna_core and write its sizing record")
    parser.add_argument("--spec", default=str(ngspice.LIMITS), help="specification (limits file)")
    parser.add_argument("--corner", action="append", help="a corner to predict (default: all)")
    parser.add_argument("--record", default=str(RECORD), help="sizing record to write")
    parser.add_argument("--folder", default=str(ROOT / "build/characterise"), help="run folders and cache")
    parser.add_argument("--workers", type=int, default=min(2, os.cpu_count() or 1))
    return parser


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dhatura-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("characterise", help="characterise sg13_lv_nmos and fit Eq. 38 per corner")
    command.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    command.add_argument("--record", default=str(RECORD), help="sizing record (finger width of M1)")
    command.add_argument("--limits", default=str(ngspice.LIMITS), help="the specification's limits file")
    command.add_argument("--folder", default=str(ROOT / "build/characterise"), help="run folders and cache")
    command.add_argument("--workers", type=int, default=min(2, os.cpu_count() or 1))
    # Each block parses its own options, so help goes to the block's parser too.
    command = commands.add_parser("size", add_help=False, help=f"size one block ({', '.join(BLOCKS)})",
                                  usage="dhatura-sizer size BLOCK [options]")
    command.add_argument("block", help=f"the block to size: {', '.join(BLOCKS)}")
    command = commands.add_parser("compare", help="hold the record's equations against ngspice")
    command.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    command.add_argument("--quality", action="append", type=float, help="spiral Q (default: 11 and 1e6)")
    command.add_argument("--record", default=str(RECORD), help="sizing record")
    command.add_argument("--limits", default=str(ngspice.LIMITS), help="the specification's limits file")
    command.add_argument("--folder", default=str(ROOT / "build/compare"), help="run folders")
    command.add_argument("--workers", type=int, default=min(2, os.cpu_count() or 1))
    arguments, rest = parser.parse_known_args(argv)

    # BLOCK OF SIZE
    if arguments.command == "size":
        if arguments.block == "mixer_core":
            from .mixer import cli as mixer_cli
            return mixer_cli.main(rest)
        if arguments.block != "lna_core":
            print(f"dhatura-sizer: no block {arguments.block!r} to size; known: {', '.join(BLOCKS)}", file=sys.stderr)
            return 2
        arguments = size_parser().parse_args(rest)
        arguments.command = "size"
    elif rest:
        parser.error(f"unrecognized arguments: {' '.join(rest)}")

    runs = dict(size=run_size, characterise=run_characterise, compare=run_compare)
    try:
        return runs[arguments.command](arguments)
    except (ngspice.SimulationError, device.FitError, record.RecordError, design.DesignError,
            compare.ComparisonError, two_tone.MeasurementError) as error:
        print(f"dhatura-sizer: {error}", file=sys.stderr)
        return 1

if __name__ == "__main__":
    sys.exit(main())
