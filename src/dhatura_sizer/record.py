"""Sizing records of the blocks and the files generated from them."""

import argparse
import math
import os
import sys
import tomllib
from pathlib import Path

KITS = {"ihp-sg13g2"}
MOS_MODELS = {"sg13_lv_nmos"}
GRID_UM = 0.01

# DEVICES OF EACH BLOCK
DEVICES = {
    "lna_core": dict(mos=("M1", "M2", "M3", "M4"), res=("Rref1", "Rref2", "Rb1", "Rb2", "Rout"),
                     cap=("Cin", "C1", "Cc", "C2", "Cb2", "C3", "Cm", "Cdec")),
    "mixer_core": dict(mos=("M1", "M2"), res=("Rtop", "Rbot", "Rg1", "Rg2"),
                       cap=("Crf", "Clo1", "Clo2", "Cbias")),
}
BLOCK_NUMBERS = {"lna_core": ("frequency_ghz", "vdd"), "mixer_core": ("rf_ghz", "lo_ghz", "if_mhz", "vdd")}


class RecordError(Exception):
    pass


def _number(table, key, where, positive=True):
    if key not in table:
        raise RecordError(f"{where}: missing {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise RecordError(f"{where}: {key} is not a number: {value!r}")
    if positive and value <= 0:
        raise RecordError(f"{where}: {key} must be positive, not {value}")
    return value


def _on_grid(value, where, key):
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise RecordError(f"{where}: {key} = {value} um is not on the {GRID_UM} um grid")


def load(path):
    """Read and check a sizing record; every problem raises RecordError."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}") from None
    try:
        record = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RecordError(f"{path}: {error}") from None

    block = record.get("block")
    if not isinstance(block, dict):
        raise RecordError(f"{path}: no [block] table")
    if block.get("kit") not in KITS:
        raise RecordError(f"{path}: unknown kit {block.get('kit')!r}; known: {', '.join(sorted(KITS))}")
    cell = block.get("cell")
    if cell not in DEVICES:
        raise RecordError(f"{path}: unknown cell {cell!r}; known: {', '.join(sorted(DEVICES))}")
    for key in BLOCK_NUMBERS[cell]:
        _number(block, key, "[block]")

    for name, mos in record.get("mos", {}).items():
        where = f"[mos.{name}]"
        if mos.get("model") not in MOS_MODELS:
            raise RecordError(f"{where}: model {mos.get('model')!r} is not one of {sorted(MOS_MODELS)}")
        _on_grid(_number(mos, "finger_width_um", where), where, "finger_width_um")
        _on_grid(_number(mos, "length_um", where), where, "length_um")
        fingers = mos.get("fingers")
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise RecordError(f"{where}: fingers must be a whole number of at least 1")
    for name, res in record.get("res", {}).items():
        where = f"[res.{name}]"
        if res.get("model") != "rppd":
            raise RecordError(f"{where}: model must be rppd")
        _on_grid(_number(res, "width_um", where), where, "width_um")
        _on_grid(_number(res, "length_um", where), where, "length_um")
    for name, cap in record.get("cap", {}).items():
        where = f"[cap.{name}]"
        if cap.get("model") != "cap_cmim":
            raise RecordError(f"{where}: model must be cap_cmim")
        for key in ("width_um", "length_um"):
            value = _number(cap, key, where)
            _on_grid(value, where, key)
            if not 2.0 <= value <= 30.0:
                raise RecordError(f"{where}: {key} = {value} um lies outside 2 to 30 um")
        count = cap.get("count")
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise RecordError(f"{where}: count must be a whole number of at least 1")

    for kind, names in DEVICES[cell].items():
        for name in names:
            if name not in record.get(kind, {}):
                raise RecordError(f"{path}: no [{kind}.{name}]")
    if cell == "lna_core":
        _passives_outside(record, path)
    prediction = record.get("prediction", {})
    misses = prediction.get("misses", []) if isinstance(prediction, dict) else None
    if not isinstance(misses, list) or not all(isinstance(line, str) for line in misses):
        raise RecordError(f"{path}: [prediction] misses must be a list of sentences")
    return record


def _passives_outside(record, path):
    spiral = record.get("spiral")
    if not isinstance(spiral, dict):
        raise RecordError(f"{path}: no [spiral] table")
    for key in ("q", "lg_nh", "ls_nh", "l1_nh", "l2_nh", "l3_nh"):
        _number(spiral, key, "[spiral]")
    pad = record.get("pad")
    if not isinstance(pad, dict):
        raise RecordError(f"{path}: no [pad] table")
    _number(pad, "capacitance_ff", "[pad]")
    _number(pad, "resistance_ohm", "[pad]")
    lead = record.get("lead")
    if not isinstance(lead, dict):
        raise RecordError(f"{path}: no [lead] table")
    _number(lead, "vdd_nh", "[lead]")
    _number(lead, "vss_nh", "[lead]")
    _number(lead, "shared_return_nh", "[lead]")


def _um(value):
    return f"{value:g}u"


def tcl_sizes(record, source):
    """Tcl array 'sizes' that the schematic and the Magic script read."""
    lines = [
        f"# Generated from {source} by 'make sizes' (python3 -m dhatura_sizer.record); do not edit.",
    ]
    for name, mos in record["mos"].items():
        fingers = mos["fingers"]
        lines.append(f"set sizes({name},wf) {_um(mos['finger_width_um'])}")
        lines.append(f"set sizes({name},w) {_um(round(mos['finger_width_um'] * fingers, 6))}")
        lines.append(f"set sizes({name},l) {_um(mos['length_um'])}")
        lines.append(f"set sizes({name},ng) {fingers}")
    for name, res in record["res"].items():
        lines.append(f"set sizes({name},w) {_um(res['width_um'])}")
        lines.append(f"set sizes({name},l) {_um(res['length_um'])}")
    for name, cap in record["cap"].items():
        lines.append(f"set sizes({name},w) {_um(cap['width_um'])}")
        lines.append(f"set sizes({name},l) {_um(cap['length_um'])}")
        lines.append(f"set sizes({name},m) {cap['count']}")
    return "\n".join(lines) + "\n"


def spice_params(record, source):
    """Parameters of the passives outside the block, for every bench."""
    spiral, pad, lead = record["spiral"], record["pad"], record["lead"]
    block = record["block"]
    lines = [
        f"* Generated from {source} by 'make sizes' (python3 -m dhatura_sizer.record); do not edit.",
        f".param f0={block['frequency_ghz']:g}e9",
        f".param spiral_q={spiral['q']:g}",
        f".param lg={spiral['lg_nh']:g}n ls={spiral['ls_nh']:g}n",
        f".param l1={spiral['l1_nh']:g}n l2={spiral['l2_nh']:g}n l3={spiral['l3_nh']:g}n",
        f".param pad_c={pad['capacitance_ff']:g}f pad_r={pad['resistance_ohm']:g}",
        f".param lead_vdd={lead['vdd_nh']:g}n lead_vss={lead['vss_nh']:g}n lead_shared={lead['shared_return_nh']:g}n",
    ]
    for name in ("Rref1", "Rref2"):
        res = record["res"][name]
        lines.append(f".param {name.lower()}_w={_um(res['width_um'])} {name.lower()}_l={_um(res['length_um'])}")
    return "\n".join(lines) + "\n"


def _write(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".tmp")
    temporary.write_text(text)
    os.replace(temporary, path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dhatura_sizer.record")
    parser.add_argument("record", help="sizing record (TOML)")
    parser.add_argument("--tcl", help="write the Tcl sizes file here")
    parser.add_argument("--spice", help="write the bench parameters here")
    args = parser.parse_args(argv)
    try:
        record = load(args.record)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    if args.tcl:
        _write(args.tcl, tcl_sizes(record, args.record))
    if args.spice:
        _write(args.spice, spice_params(record, args.record))
    if not (args.tcl or args.spice):
        print(Path(args.record).read_text(), end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
