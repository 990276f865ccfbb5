"""dhatura-sizer command line."""

import argparse
import os
import sys
from pathlib import Path

from . import characterise, device, ngspice, record

ROOT = Path(__file__).resolve().parents[2]
RECORD = ROOT / "design/lna_core.sizing.toml"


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
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dhatura-sizer")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("characterise", help="characterise sg13_lv_nmos and fit Eq. 38 per corner")
    command.add_argument("--corner", action="append", help="a corner of the specification (default: all)")
    command.add_argument("--record", default=str(RECORD), help="sizing record (finger width of M1)")
    command.add_argument("--limits", default=str(ngspice.LIMITS), help="the specification's limits file")
    command.add_argument("--folder", default=str(ROOT / "build/characterise"), help="run folders and cache")
    command.add_argument("--workers", type=int, default=min(2, os.cpu_count() or 1))
    arguments = parser.parse_args(argv)
    try:
        return run_characterise(arguments)
    except (ngspice.SimulationError, device.FitError, record.RecordError) as error:
        print(f"dhatura-sizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
