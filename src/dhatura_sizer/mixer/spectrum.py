import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .. import ngspice
from ..two_tone import MeasurementError, _tone_dbm

# GRID AND TONES

GRID_HZ = 100e6
PERIOD_S = 1 / GRID_HZ
IF_BIN = 1  # 100 MHz
LO_BIN = 53  # 5.3 GHz
RF_BIN = 54  # 5.4 GHz

SAMPLES = "conversion_window.txt"
TIME = "time"
EMF = "rf_emf"  # open-circuit voltage of the RF source
RESISTOR = "rf_vr"  # across the RF source's 50 ohm
IF_P = "if_p"
IF_N = "if_n"

# LIMITS

STEP_TOLERANCE = 1e-6  # of a step, on every spacing
WINDOW_TOLERANCE = 1e-3  # of a step, on the window's length
POINTS_PER_RF_CYCLE = 32
SOURCE_PURITY = 0.01  # root sum square of the EMF's other bins over its RF amplitude
# A settled window ends where it began. A linear drift of this share of the IF amplitude
# moves the IF bin by about 0.03 dB; settled runs at a 2 ps step left about a tenth of it.
SETTLED_SHARE = 0.01
TONE_MIN_V = 1e-12


def read(path):
    """Samples of one window as columns, with its number of grid periods."""
    # ngspice.table raises IndexError on a header without rows.
    try:
        columns = ngspice.table(path, (TIME, EMF, RESISTOR, IF_P, IF_N))
    except ngspice.SimulationError as error:
        raise MeasurementError(str(error)) from None
    except IndexError:
        raise MeasurementError(f"{path}: no samples under the header") from None
    time = columns[TIME]
    if len(time) < 3:
        raise MeasurementError(f"{path}: {len(time)} samples, too few for a window")

    # WINDOW
    span = time[-1] - time[0]
    step = span / (len(time) - 1)
    if not step > 0:
        raise MeasurementError(f"{path}: time does not increase")
    worst = np.max(np.abs(np.diff(time) - step))
    if worst > STEP_TOLERANCE * step:
        raise MeasurementError(f"{path}: time spacing is off by {worst / step:.3g} of a step")
    periods = round(span / PERIOD_S)
    if periods < 1 or abs(span - periods * PERIOD_S) > WINDOW_TOLERANCE * step:
        raise MeasurementError(f"{path}: window of {span!r} s is not a whole number of "
                               f"{GRID_HZ / 1e6:g} MHz periods")
    least = POINTS_PER_RF_CYCLE * RF_BIN * periods
    if len(time) - 1 < least:
        raise MeasurementError(f"{path}: {len(time) - 1} samples in the window, fewer than {least} "
                               f"({POINTS_PER_RF_CYCLE} per RF cycle)")

    return columns, periods


def amplitudes(samples):
    """Peak amplitude of every bin of a whole-period window, DC at index 0."""
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    spectrum[0] /= 2
    return spectrum


def analyse(folder):
    path = Path(folder) / SAMPLES
    rows, periods = read(path)

    # The last row is the first point of the next period.
    columns = {name: values[:-1] for name, values in rows.items()}

    # RF SOURCE
    emf = amplitudes(columns[EMF])
    rf_bin = RF_BIN * periods
    rf = emf[rf_bin]
    if rf < TONE_MIN_V:
        raise MeasurementError(f"{path}: the RF source has no {RF_BIN * GRID_HZ / 1e9:g} GHz tone")
    rest = math.sqrt(np.sum(np.delete(emf, rf_bin) ** 2))
    if rest > SOURCE_PURITY * rf:
        raise MeasurementError(f"{path}: the RF source carries {rest / rf:.3g} of its tone outside "
                               f"{RF_BIN * GRID_HZ / 1e9:g} GHz")

    # CONVERSION
    output = amplitudes(columns[IF_P] - columns[IF_N])[IF_BIN * periods]
    if output < TONE_MIN_V:
        raise MeasurementError(f"{path}: no IF tone at {IF_BIN * GRID_HZ / 1e6:g} MHz")
    gain = 20 * math.log10(output / (rf / 2))
    difference = rows[IF_P] - rows[IF_N]
    drift = abs(difference[-1] - difference[0])
    if drift > SETTLED_SHARE * output:
        raise MeasurementError(f"{path}: the IF moved by {drift / output:.3g} of its amplitude across the window, "
                               "so the transient has not settled")

    # LO LEAKAGE
    leak = amplitudes(columns[RESISTOR])[LO_BIN * periods]
    if leak < TONE_MIN_V:
        raise MeasurementError(f"{path}: no {LO_BIN * GRID_HZ / 1e9:g} GHz tone across the source resistor, "
                               "so the leakage cannot be told from zero")

    result = dict(conv_gain_db=gain, lo_leak_dbm=_tone_dbm(leak))
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{path}: {name} is {value}")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhatura_sizer.mixer.spectrum")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR") or ".",
                        help=f"run folder with {SAMPLES} (default $SIGNOFF_DIR, else .)")
    args = parser.parse_args(argv)
    try:
        result = analyse(args.folder)
    except MeasurementError as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
