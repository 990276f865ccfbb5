"""Verilog-A behavioural model of lna_core, written from the figures of a signoff run at tt."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import handover, ngspice, record, two_tone
from .lna import sizing

ROOT = Path(__file__).resolve().parents[2]
VALUES = ROOT / "views/lna_core.values.csv"
SPARAMETERS = ROOT / "views/lna_core_tt.s2p"
OUTPUT = ROOT / "views/lna_core.va"
CORNER = "tt"
AGREE_DB = 0.01  # the sweep and values.csv come from one run
DC_BLOCK_F = 1e-9
MODULE = "lna_core_model"


def band(frequency, gain_db, hertz):
    """Width of the band, around the peak, where the gain lies within 3 dB of the peak; hertz must be in it."""
    frequency, gain_db = np.asarray(frequency, dtype=float), np.asarray(gain_db, dtype=float)
    peak = int(np.argmax(gain_db))
    inside = gain_db >= gain_db[peak] - 3.0
    low = peak
    while low > 0 and inside[low - 1]:
        low -= 1
    high = peak
    while high < len(gain_db) - 1 and inside[high + 1]:
        high += 1
    if low == 0 or high == len(gain_db) - 1:
        raise handover.HandoverError("the 3 dB band of S21 runs off the sweep")

    def crossing(outside, inside_index):
        level = gain_db[peak] - 3.0
        share = (level - gain_db[outside]) / (gain_db[inside_index] - gain_db[outside])
        return frequency[outside] + share * (frequency[inside_index] - frequency[outside])

    lower, upper = crossing(low - 1, low), crossing(high + 1, high)
    if not lower <= hertz <= upper:
        raise handover.HandoverError(f"{hertz / 1e9:g} GHz lies outside the 3 dB band of S21, "
                                     f"{lower / 1e9:.3f} GHz to {upper / 1e9:.3f} GHz")
    return upper - lower


def parameters(values, frequency, s, hertz):
    """The model's parameters at hertz from the values at tt and the S-parameters of the same run."""
    matrix = handover.at(frequency, s, hertz)
    found = {"freq": hertz, "z0": 50.0}
    for name, (row, column) in (("s11", (0, 0)), ("s21", (1, 0)), ("s12", (0, 1)), ("s22", (1, 1))):
        value = matrix[row, column]
        if abs(value) == 0:
            raise handover.HandoverError(f"{name} is zero at {hertz / 1e9:g} GHz")
        found[f"{name}_db"] = 20 * math.log10(abs(value))
        found[f"{name}_deg"] = math.degrees(math.atan2(value.imag, value.real))
        if name in ("s11", "s21", "s12"):
            listed = handover.figure(values, name, CORNER)
            if abs(listed - found[f"{name}_db"]) > AGREE_DB:
                raise handover.HandoverError(f"{name} at {CORNER} is {listed:.3f} dB in the values and "
                                             f"{found[f'{name}_db']:.3f} dB in the S-parameters: not one run")
    for name in ("s11", "s22"):
        if found[f"{name}_db"] >= 0:
            raise handover.HandoverError(f"|{name}| is not below 1 at {hertz / 1e9:g} GHz")
    found["bandwidth"] = band(frequency, 20 * np.log10(np.abs(s[:, 1, 0])), hertz)
    found["nf_db"] = handover.figure(values, "nf", CORNER)
    found["iip3_dbm"] = handover.figure(values, "iip3", CORNER)
    found["idd_ma"] = handover.figure(values, "idd", CORNER)
    if found["nf_db"] < 0 or found["idd_ma"] < 0:
        raise handover.HandoverError("NF and the supply current must not be negative")
    return found


# BENCHES OF THE MODEL

BENCHES = {name: ROOT / f"benches/lna_core/model_{name}.sp" for name in ("sp", "noise", "ip3")}
INCLUDES = (ROOT / "models/lna_core.params.lib", ROOT / "models/pad.lib")

FIGURES = {"sp": ("s21_db", "s11_db", "s12_db", "s22_db", "idd_ma"), "noise": ("nf_db",), "ip3": ("iip3_dbm",)}


def _one(name, osdi, folder):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "lna_core.osdi").unlink(missing_ok=True)
    (folder / "lna_core.osdi").symlink_to(Path(osdi).resolve())
    deck = ngspice.bench(BENCHES[name], ngspice.corners()[CORNER], includes=INCLUDES)
    expect = ("two_tone_emf_high", "two_tone_emf_low") if name == "ip3" else FIGURES[name]
    printed = ngspice.run(deck, folder, expect=expect)
    if name == "ip3":
        try:
            return two_tone.analyse(folder, printed["two_tone_emf_high"], printed["two_tone_emf_low"])
        except two_tone.MeasurementError as error:
            raise ngspice.SimulationError(f"{folder}: {error}") from None
    return printed


def run_benches(osdi, folder, workers=3):
    """Figures of the compiled model at tt from the sp, noise and ip3 benches, one run folder and one
    thread each, and the error of each bench that failed."""
    found, errors = {}, {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(_one, name, osdi, folder) for name in BENCHES}
        for name, future in futures.items():
            try:
                result = future.result()
            except ngspice.SimulationError as error:
                errors[name] = str(error)
                continue
            found.update({figure: result[figure] for figure in FIGURES[name]})
    return found, errors


def simulate(osdi, folder, workers=3):
    """As run_benches, where any failed bench raises SimulationError."""
    found, errors = run_benches(osdi, folder, workers)
    if errors:
        raise ngspice.SimulationError("; ".join(errors.values()))
    return found


# COMPARISON WITH THE BLOCK

TOLERANCE_DB = 0.5
COMPARED = {"s21": "s21_db", "s11": "s11_db", "nf": "nf_db", "iip3": "iip3_dbm"}


def misses(found, values, tolerance=TOLERANCE_DB, missing_ok=False):
    """Lines for each figure of the model that lies more than tolerance from the block's at tt.

    A figure that the model did not give raises, or is passed over with missing_ok, where the
    caller reports the failed bench.
    """
    lines = []
    for row, name in COMPARED.items():
        if name not in found or not math.isfinite(found[name]):
            if missing_ok:
                continue
            raise handover.HandoverError(f"the model gave no {name}")
        apart = found[name] - handover.figure(values, row, CORNER)
        if abs(apart) > tolerance:
            lines.append(f"{row} off by {apart:+.2f} dB: model {found[name]:.2f}, block {found[name] - apart:.2f}")
    return lines


def check(osdi, folder, values_path=VALUES):
    """0 when the compiled model holds the block's figures at tt; prints each figure either way."""
    try:
        values, _ = handover.read_values(values_path)
        found, errors = run_benches(osdi, folder)
        lines = misses(found, values, missing_ok=True)
    except (handover.HandoverError, ngspice.SimulationError) as error:
        print(f"behavioural: {error}", file=sys.stderr)
        return 1
    for row, name in COMPARED.items():
        if name in found:
            print(f"{row}: model {found[name]:.3f}, block {handover.figure(values, row, CORNER):.3f}")
    for line in lines:
        print(line)
    for bench, error in errors.items():
        print(f"behavioural: the {bench} bench failed: {error}", file=sys.stderr)
    return 1 if lines or errors else 0


# MODEL TEXT

PARAMETERS = (
    ("freq", "(0:inf)", "Hz, where the S-parameters below hold"),
    ("z0", "(0:inf)", "ohm, reference of the S-parameters"),
    ("s11_db", "(-inf:0)", "dB"),
    ("s11_deg", "[-180:180]", "degrees"),
    ("s21_db", "(-inf:inf)", "dB"),
    ("s21_deg", "[-180:180]", "degrees"),
    ("s12_db", "(-inf:inf)", "dB"),
    ("s12_deg", "[-180:180]", "degrees"),
    ("s22_db", "(-inf:0)", "dB"),
    ("s22_deg", "[-180:180]", "degrees"),
    ("bandwidth", "(0:inf)", "Hz, 3 dB width of S21"),
    ("nf_db", "[0:inf)", "dB, from a 50 ohm source"),
    ("iip3_dbm", "(-inf:inf)", "dBm per tone, available from the source"),
    ("idd_ma", "[0:inf)", "mA at vdd_nominal"),
    ("vdd_nominal", "(0:inf)", "V"),
    ("dc_block", "(0:inf)", "F, in series with each RF port"),
)

BODY = """
    real w0, q, root_z0, en2, limit, y, b1, b2;
    real s11_re, s11_im, s21_re, s21_im, s12_re, s12_im, s22_re, s22_im;

    analog begin
        w0 = 2 * `M_PI * freq;
        q = freq * sqrt(sqrt(2) - 1) / bandwidth;
        root_z0 = sqrt(z0);
        s11_re = pow(10, s11_db / 20) * cos(s11_deg * `M_PI / 180);
        s11_im = pow(10, s11_db / 20) * sin(s11_deg * `M_PI / 180);
        s21_re = pow(10, s21_db / 20) * cos(s21_deg * `M_PI / 180);
        s21_im = pow(10, s21_db / 20) * sin(s21_deg * `M_PI / 180);
        s12_re = pow(10, s12_db / 20) * cos(s12_deg * `M_PI / 180);
        s12_im = pow(10, s12_db / 20) * sin(s12_deg * `M_PI / 180);
        s22_re = pow(10, s22_db / 20) * cos(s22_deg * `M_PI / 180);
        s22_im = pow(10, s22_db / 20) * sin(s22_deg * `M_PI / 180);
        en2 = (pow(10, nf_db / 10) - 1) * 4 * `P_K * 290 * z0;
        limit = pow(10, s21_db / 20) * sqrt(pow(10, (iip3_dbm - 30) / 10) / 2);

        // INPUT NOISE AND DC BLOCKS
        // The noise voltage is in series with the source, so that it sees the gain of the source.
        V(rfin, noisy) <+ white_noise(en2, "input");
        I(noisy, port1) <+ dc_block * ddt(V(noisy, port1));
        I(rfout, port2) <+ dc_block * ddt(V(rfout, port2));

        // PORTS
        // Each port is z0 in series with 2 sqrt(z0) times its outgoing wave.
        I(port1, source1) <+ V(port1, source1) / z0;
        I(port2, source2) <+ V(port2, source2) / z0;

        // BAND-PASS OF THE INCIDENT WAVES
        // Two second-order sections each. At freq u is the wave and w lags it by 90 degrees.
        I(u1a) <+ ddt(V(u1a)) / w0 + (V(u1a) - (V(port1, vss) + V(port1, source1)) / (2 * root_z0)) / q + V(w1a);
        I(w1a) <+ ddt(V(w1a)) / w0 - V(u1a);
        I(u1b) <+ ddt(V(u1b)) / w0 + (V(u1b) - V(u1a)) / q + V(w1b);
        I(w1b) <+ ddt(V(w1b)) / w0 - V(u1b);
        I(u2a) <+ ddt(V(u2a)) / w0 + (V(u2a) - (V(port2, vss) + V(port2, source2)) / (2 * root_z0)) / q + V(w2a);
        I(w2a) <+ ddt(V(w2a)) / w0 - V(u2a);
        I(u2b) <+ ddt(V(u2b)) / w0 + (V(u2b) - V(u2a)) / q + V(w2b);
        I(w2b) <+ ddt(V(w2b)) / w0 - V(u2b);

        // OUTGOING WAVES
        // The forward wave is limited by tanh, whose cubic term sets the IIP3.
        y = s21_re * V(u1b) - s21_im * V(w1b);
        b1 = s11_re * V(u1b) - s11_im * V(w1b) + s12_re * V(u2b) - s12_im * V(w2b);
        b2 = limit * tanh(y / limit) + s22_re * V(u2b) - s22_im * V(w2b);
        V(source1, vss) <+ 2 * root_z0 * b1;
        V(source2, vss) <+ 2 * root_z0 * b2;

        // SUPPLY
        I(vdd, vss) <+ idd_ma * 1e-3 * V(vdd, vss) / vdd_nominal;
    end
endmodule
"""


def text(found, source, vdd):
    """The Verilog-A file for the parameters found, naming the run they came from."""
    values = dict(found, vdd_nominal=vdd, dc_block=DC_BLOCK_F)
    missing = [name for name, _, _ in PARAMETERS if name not in values]
    if missing:
        raise handover.HandoverError(f"no value for {', '.join(missing)}")
    width = max(len(name) for name, _, _ in PARAMETERS)
    lines = [
        f"// Behavioural model of lna_core from the RFIN pad to the RFOUT pad, spirals and pads included.",
        f"// Generated by 'python3 -m dhatura_sizer.behavioural' from {source}; do not edit.",
        "",
        '`include "constants.vams"',
        '`include "disciplines.vams"',
        "",
        f"module {MODULE}(rfin, rfout, vdd, vss);",
        "    inout rfin, rfout, vdd, vss;",
        "    electrical rfin, rfout, vdd, vss;",
        "    electrical noisy, port1, port2, source1, source2;",
        "    electrical u1a, w1a, u1b, w1b, u2a, w2a, u2b, w2b;",
        "",
    ]
    for name, limits, unit in PARAMETERS:
        value = values[name]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise handover.HandoverError(f"{name} is not a finite number: {value!r}")
        lines.append(f"    parameter real {name.ljust(width)} = {float(value)!r} from {limits};  // {unit}")
    return "\n".join(lines) + "\n" + BODY


def generate(values_path=VALUES, sparameters_path=SPARAMETERS, record_path=sizing.RECORD_PATH):
    values, _ = handover.read_values(values_path)
    comments, frequency, s = handover.read_touchstone(sparameters_path)
    runs = [comment[len("from "):] for comment in comments if comment.startswith("from ")]
    if len(runs) != 1:
        raise handover.HandoverError(f"{sparameters_path}: {len(runs)} 'from' comments naming the run, one expected")
    try:
        sizes = record.load(record_path)
    except record.RecordError as error:
        raise handover.HandoverError(str(error)) from None
    hertz = sizes["block"]["frequency_ghz"] * 1e9
    found = parameters(values, frequency, s, hertz)
    return text(found, f"the figures at {CORNER} of {runs[0]}", sizes["block"]["vdd"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhatura_sizer.behavioural")
    parser.add_argument("--values", default=VALUES, type=Path, help="signoff's values.csv, copied into views/")
    parser.add_argument("--sparameters", default=SPARAMETERS, type=Path, help="Touchstone file at tt")
    parser.add_argument("--output", default=OUTPUT, type=Path)
    parser.add_argument("--check", metavar="OSDI", type=Path,
                        help="run the model's benches on this compiled model and compare it with the values at tt")
    parser.add_argument("--folder", default=ROOT / "build/views/check", type=Path, help="run folder of --check")
    args = parser.parse_args(argv)
    if args.check:
        return check(args.check, args.folder, args.values)
    try:
        model = generate(args.values, args.sparameters)
    except handover.HandoverError as error:
        print(f"behavioural: {error}", file=sys.stderr)
        return 1
    args.output.write_text(model)
    return 0


if __name__ == "__main__":
    sys.exit(main())
