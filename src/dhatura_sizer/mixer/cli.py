"""dhatura-sizer size mixer_core."""

import argparse
import os
import sys
from pathlib import Path

from .. import ngspice, record
from . import design, equations, switch

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff/mixer.limits.toml"
RECORD = ROOT / "design/mixer_core.sizing.toml"
ROWS = (("conv_gain", "conv_gain_db", "min", "dB"), ("lo_leak", "lo_leak_dbm", "max", "dBm"),
        ("idd", "idd_ma", "max", "mA"), ("nf_dsb", "nf_dsb_db", "max", "dB"), ("iip3", "iip3_dbm", "min", "dBm"))


def spec_limits(path):
    """Limits of the binding rows that the equations predict, by name."""
    table = ngspice.read_toml(path)
    found = {}
    for row in table.get("spec", []):
        if row.get("stretch") or row.get("samples"):
            continue
        bound = row.get("min", row.get("max"))
        if bound is not None:
            found[row["name"]] = float(bound)
    missing = [name for name, *_ in ROWS if name not in found]
    if missing:
        raise ngspice.SimulationError(f"{path}: no binding row {', '.join(missing)}")
    return found


def margin(value, limit, sense):
    return value - limit if sense == "min" else limit - value


def predictions(inputs, sizes, switches, temperatures):
    states = {}
    for name, device in switches.items():
        state, model = design.predict(inputs, sizes, device)
        state["lo_leak_dbm"] = model.lo_leak_dbm()
        state["nf_dsb_db"] = model.noise_figure_db(temperatures[name])
        state["iip3_dbm"] = model.iip3_dbm()
        states[name] = state
    return states


def misses(states, limits):
    found = []
    for row, key, sense, unit in ROWS:
        for corner, state in states.items():
            if margin(state[key], limits[row], sense) < 0:
                found.append(f"{row} {state[key]:.2f} {unit} at {corner} against {limits[row]:g} {unit}")
    return found


def report_predictions(states, limits, title):
    print(title)
    print("  corner    VB (V)  gate (V)  Ron (ohm)  LO load (fF)  gain (dB)  margin  idd (mA)  margin  lo_leak (dBm)")
    for corner, state in states.items():
        print(f"  {corner:8s}  {state['bias_v']:6.3f}  {state['gate_amplitude_v']:8.3f}  {state['ron_ohm']:9.2f}  "
              f"{state['lo_load_ff']:12.1f}  {state['conv_gain_db']:9.2f}  "
              f"{margin(state['conv_gain_db'], limits['conv_gain'], 'min'):6.2f}  {state['idd_ma']:8.4f}  "
              f"{margin(state['idd_ma'], limits['idd'], 'max'):6.3f}  {state['lo_leak_dbm']:13.1f}")
    print("  corner    NF DSB (dB)  margin  IIP3 (dBm)  margin")
    for corner, state in states.items():
        print(f"  {corner:8s}  {state['nf_dsb_db']:11.2f}  {margin(state['nf_dsb_db'], limits['nf_dsb'], 'max'):6.2f}  "
              f"{state['iip3_dbm']:10.2f}  {margin(state['iip3_dbm'], limits['iip3'], 'min'):6.2f}")


def run_size(arguments):
    limits = spec_limits(arguments.spec)
    table = ngspice.corners(arguments.spec)
    corners = list(table)
    switches = switch.characterise_corners(corners, arguments.folder, arguments.spec, arguments.workers)
    inputs = design.Inputs()
    conditions = inputs.conditions
    print(f"conditions: RF {conditions.rf_hz / 1e9:g} GHz from {conditions.source_ohm:g} ohm, LO {conditions.lo_hz / 1e9:g} GHz "
          f"from two {conditions.lo_source_ohm:g} ohm sources of {conditions.lo_amplitude_v:g} V, IF load "
          f"{conditions.load_ohm:g} ohm with {conditions.load_f * 1e12:g} pF on each side")
    sizes = design.design(inputs, switches, limits, {name: table[name]["temp"] for name in corners})

    print("\nsizing:")
    print(f"  M1, M2 {sizes.fingers[0]} x {inputs.finger_width_um:g} um, L {inputs.length_um:g} um")
    print(f"  Crf {sizes.crf_units} x {inputs.unit_side_um:g} um, Clo1 and Clo2 {sizes.clo_side_um:g} um, "
          f"Cbias {sizes.cbias_side_um:g} um squares")
    print(f"  Rg1 and Rg2 {inputs.resistor_width_um:g} x {sizes.rg_um:g} um, Rtop {sizes.top_um:g} um, Rbot {sizes.bottom_um:g} um")
    states = predictions(inputs, sizes, switches, {name: table[name]["temp"] for name in corners})
    report_predictions(states, limits, "\npredicted by the track-and-hold equations:")
    found = misses(states, limits)
    for line in found:
        print(f"predicted miss: {line}")

    # FAULT
    fault = design.half_width(sizes)
    print(f"\nfault lo_switch_half_width (M1 at {fault.fingers[0]} fingers), lo_leak against {limits['lo_leak']:g} dBm:")
    for name, device in switches.items():
        leak = design.predict(inputs, fault, device)[1].lo_leak_dbm()
        caught = leak - limits["lo_leak"]
        print(f"  {name:8s} {leak:7.1f} dBm, catch margin {caught:5.1f} dB{'' if caught > 0 else ' NOT CAUGHT'}")

    text = design.record_text(inputs, sizes, found)
    path = Path(arguments.record)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    record.load(path)
    print(f"wrote {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="dhatura-sizer size mixer_core")
    parser.add_argument("--spec", default=str(LIMITS), help="specification (limits file)")
    parser.add_argument("--record", default=str(RECORD), help="sizing record to write")
    parser.add_argument("--folder", default=str(ROOT / "build/characterise/mixer"), help="run folders and cache")
    parser.add_argument("--workers", type=int, default=min(2, os.cpu_count() or 1))
    arguments = parser.parse_args(argv)
    try:
        return run_size(arguments)
    except (ngspice.SimulationError, record.RecordError, switch.SwitchError, equations.EquationError,
            design.DesignError) as error:
        print(f"dhatura-sizer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
