import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import ngspice

RAMP_S = 1e-6         # the supply ramps from 0 to vdd over this time, from t = 0
BAND = 0.02           # of the DC current
FILE = "startup.txt"
COLUMN = "startup_idd"
ECHOED = re.compile(r"^\s*startup_idd_dc\s*=\s*(\S+)\s*$", re.MULTILINE)


class MeasurementError(Exception):
    pass


def settle_time(time, current, dc, ramp_end=RAMP_S, band=BAND):
    """Seconds from the end of the ramp until the current stays within band of dc to the end of the
    window; zero where it is inside from the ramp's end on."""
    time, current = np.asarray(time, dtype=float), np.asarray(current, dtype=float)
    if not math.isfinite(dc) or dc <= 0:
        raise MeasurementError(f"the DC supply current {dc!r} is not a positive number")
    if len(time) < 2 or len(time) != len(current) or not np.all(np.isfinite(time)) or not np.all(np.isfinite(current)):
        raise MeasurementError("the transient is empty, uneven or holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("the transient's time does not rise")
    if time[-1] <= ramp_end:
        raise MeasurementError(f"the transient ends at {time[-1]:.3g} s, before the ramp ends at {ramp_end:g} s")
    deviation = np.abs(current - dc) - band * dc
    if deviation[-1] > 0:
        raise MeasurementError(f"the supply current never settles within {band:.0%} of {dc:.4g} A in the window "
                               f"(it ends {abs(current[-1] - dc) / dc:.1%} away)")
    outside = np.nonzero(deviation > 0)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    # the crossing into the band, between the last sample outside and the next
    crossing = time[last] + (time[last + 1] - time[last]) * deviation[last] / (deviation[last] - deviation[last + 1])
    return max(0.0, crossing - ramp_end)


def measure(folder):
    folder = Path(folder)
    path = folder / "run.log"
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None
    found = ECHOED.findall(text)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} startup_idd_dc lines, one expected")
    try:
        dc = float(found[0])
    except ValueError:
        raise MeasurementError(f"{path}: unparsed startup_idd_dc value {found[0]!r}") from None
    try:
        columns = ngspice.table(folder / FILE, ("time", COLUMN))
    except ngspice.SimulationError as error:
        raise MeasurementError(str(error)) from None
    return settle_time(columns["time"], columns[COLUMN], dc)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhatura_sizer.startup")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="run folder with run.log and startup.txt (default $SIGNOFF_DIR, else .)")
    args = parser.parse_args(argv)
    try:
        settle = measure(args.folder)
    except MeasurementError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {settle * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
