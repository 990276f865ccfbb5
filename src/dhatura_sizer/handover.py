"""Files of a signoff run that the hand-over views are written from."""

import csv
import hashlib
import json
import math
import subprocess
from pathlib import Path

import numpy as np

from . import ngspice

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
SWEEP_COLUMNS = ("frequency", "s11_re", "s11_im", "s21_re", "s21_im", "s12_re", "s12_im", "s22_re", "s22_im")
NF_COLUMNS = ("frequency", "nf_sweep_db")
TOUCHSTONE_OPTIONS = "# Hz S RI R 50"
POWER_FIGURES = ("level", "output", "im3_lower", "im3_upper")


class HandoverError(Exception):
    pass


# VALUES

def read_values(path):
    """signoff's values.csv as ({row: {where: value}}, {row: unit}).

    Every value must come from the extracted netlist, be a finite number and stand once.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise HandoverError(f"cannot read {path}: {error.strerror}") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != VALUES_HEADER:
        raise HandoverError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    values, units = {}, {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise HandoverError(f"{path}:{number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        row, where, text_value, unit, netlist = fields
        try:
            value = float(text_value)
        except ValueError:
            raise HandoverError(f"{path}:{number}: unparsed value {text_value!r}") from None
        if not math.isfinite(value):
            raise HandoverError(f"{path}:{number}: {row} at {where} is {text_value}")
        if netlist != "layout":
            raise HandoverError(f"{path}:{number}: {row} at {where} comes from the {netlist} netlist, not the extracted one")
        if where in values.get(row, {}):
            raise HandoverError(f"{path}:{number}: {row} at {where} stands twice")
        if units.setdefault(row, unit) != unit:
            raise HandoverError(f"{path}:{number}: {row} is in {unit!r} here and in {units[row]!r} above")
        values.setdefault(row, {})[where] = value
    if not values:
        raise HandoverError(f"{path}: no values")
    return values, units


def figure(values, row, where):
    try:
        return values[row][where]
    except KeyError:
        raise HandoverError(f"the values hold no {row} at {where}") from None


def samples(values, row):
    """The mismatch samples of a row, in sample order."""
    found = {}
    for where, value in values.get(row, {}).items():
        words = where.split()
        if len(words) == 3 and words[1] == "sample" and words[2].isdigit():
            found[int(words[2])] = value
    if not found:
        raise HandoverError(f"the values hold no samples of {row}")
    if sorted(found) != list(range(1, len(found) + 1)):
        raise HandoverError(f"the samples of {row} are not numbered 1 to {len(found)}")
    return [found[number] for number in sorted(found)]


# SWEEPS

def read_sweep(path):
    """Frequency and the 2 x 2 S-matrices that the sp bench wrote."""
    try:
        columns = ngspice.table(path, SWEEP_COLUMNS)
    except ngspice.SimulationError as error:
        raise HandoverError(str(error)) from None
    frequency = _rising(path, columns["frequency"])
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    for (row, column), name in (((0, 0), "s11"), ((1, 0), "s21"), ((0, 1), "s12"), ((1, 1), "s22")):
        s[:, row, column] = columns[f"{name}_re"] + 1j * columns[f"{name}_im"]
    return frequency, s


def read_noise(path):
    try:
        columns = ngspice.table(path, NF_COLUMNS)
    except ngspice.SimulationError as error:
        raise HandoverError(str(error)) from None
    return _rising(path, columns["frequency"]), columns["nf_sweep_db"]


def _rising(path, frequency):
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise HandoverError(f"{path}: the frequency does not rise over two points or more")
    return frequency


def read_power(path):
    """Input, output and IM3 power per tone at the two levels, from the ip3 post script's log."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise HandoverError(f"cannot read {path}: {error.strerror}") from None
    try:
        printed = ngspice.figures(text, path, ["iip3_dbm"] + [f"{name}_{level}_dbm" for name in POWER_FIGURES
                                                             for level in ("high", "low")])
    except ngspice.SimulationError as error:
        raise HandoverError(str(error)) from None
    points = {level: {name: printed[f"{name}_{level}_dbm"] for name in POWER_FIGURES} for level in ("low", "high")}
    if points["high"]["level"] <= points["low"]["level"]:
        raise HandoverError(f"{path}: the high level is not above the low one")
    return printed["iip3_dbm"], points


def at(frequency, values, hertz):
    """The value on the sweep's own point at hertz; a sweep without that point fails."""
    index = int(np.argmin(np.abs(frequency - hertz)))
    if abs(frequency[index] - hertz) > 1e-6 * hertz:
        raise HandoverError(f"the sweep has no point at {hertz / 1e9:g} GHz")
    return values[index]


# TOUCHSTONE

def touchstone_text(frequency, s, comments):
    lines = [f"! {comment}" for comment in comments] + [TOUCHSTONE_OPTIONS]
    for hertz, matrix in zip(frequency, s):
        numbers = (matrix[0, 0], matrix[1, 0], matrix[0, 1], matrix[1, 1])
        lines.append(f"{hertz:.6e} " + " ".join(f"{value.real:.9e} {value.imag:.9e}" for value in numbers))
    return "\n".join(lines) + "\n"


def read_touchstone(path):
    """Comments, frequency and S-matrices of a two-port file as touchstone_text writes it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise HandoverError(f"cannot read {path}: {error.strerror}") from None
    comments, rows, options = [], [], None
    for number, line in enumerate(lines, start=1):
        if line.startswith("!"):
            comments.append(line[1:].strip())
        elif line.startswith("#"):
            if options is not None or line.split() != TOUCHSTONE_OPTIONS.split():
                raise HandoverError(f"{path}:{number}: option line {line!r}, expected {TOUCHSTONE_OPTIONS!r} once")
            options = line
        elif line.strip():
            words = line.split()
            if options is None or len(words) != 9:
                raise HandoverError(f"{path}:{number}: unparsed line {line!r}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise HandoverError(f"{path}:{number}: unparsed line {line!r}") from None
    if not rows:
        raise HandoverError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise HandoverError(f"{path}: a value is not finite or the frequency does not rise")
    s = np.empty((len(data), 2, 2), dtype=complex)
    for index, (row, column) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, row, column] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
    return comments, data[:, 0], s


# THE RUN

def _git(root, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise HandoverError("git is not on PATH") from None
    if result.returncode != 0:
        raise HandoverError(f"git {' '.join(arguments)} in {root}: {result.stderr.strip()}")
    return result.stdout.strip()


def run_name(folder, config="signoff/lna.toml", tree=None):
    """One line that names a finished signoff run: its command, version, verdict and commit.

    The run must have passed, or be open only on items that the pending list holds open, and every
    input it hashed must still be the file in its tree. tree is the project the run was made in,
    by default the one that holds build/signoff/NAME.
    """
    folder = Path(folder)
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise HandoverError(f"cannot read {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise HandoverError(f"{path}: {error}") from None
    try:
        verdict, version, inputs = report["verdict"], report["version"], report["inputs"]
    except (KeyError, TypeError):
        raise HandoverError(f"{path}: no verdict, version or inputs") from None
    if verdict == "OPEN":
        _open_on_pending(report, path)
    elif verdict != "PASS":
        raise HandoverError(f"{path}: the run's verdict is {verdict}, not PASS")

    # build/signoff/NAME
    root = Path(tree).resolve() if tree else folder.resolve().parents[2]
    for name, digest in sorted(inputs.items()):
        file = root / name
        if not file.is_file():
            raise HandoverError(f"{file} is gone since the run")
        if hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            raise HandoverError(f"{name} has changed since the run")
    commit = _git(root, "rev-parse", "--short=12", "HEAD")
    date = _git(root, "log", "-1", "--format=%cs", "HEAD")
    changed = _git(root, "status", "--porcelain", "--untracked-files=no")
    tree = f"commit {commit} ({date})" + (" with uncommitted changes" if changed else "")
    return f"'signoff run {config}' (signoff {version}, SIGNOFF {verdict}) on {tree}"


def _open_on_pending(report, path):
    """An open run stands for its figures only when every check ran and each item not passed is pending."""
    if report.get("not_run"):
        raise HandoverError(f"{path}: the run is OPEN and did not run {', '.join(map(str, report['not_run']))}")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise HandoverError(f"{path}: the run is OPEN and lists no checks")
    for check, result in checks.items():
        for item in result.get("items", []):
            if item.get("status") != "pass" and not item.get("pending"):
                raise HandoverError(f"{path}: the run is OPEN, and {check}:{item.get('name')} is "
                                    f"{item.get('status')} without a pending row")
