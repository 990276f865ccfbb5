"""Batch ngspice runs with the kit's models, one run folder and one thread each."""

import math
import os
import re
import subprocess
import threading
import tomllib
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
KITS = {KIT}
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/lna.limits.toml"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
SEED = 1
TIMEOUT_S = 600  # a hung simulator is an error, never a result

FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@#]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"(^|\s)(error|fatal|abort|could not find|unknown subckt|no such vector|no such command|cannot|failed)",
                   re.IGNORECASE)
# A floating node or a stalled transient leaves only a warning, but its result is not trusted.
ALWAYS = re.compile(r"singular matrix|timestep too small", re.IGNORECASE)

_started = 0
_lock = threading.Lock()


class SimulationError(Exception):
    pass


def started():
    """ngspice processes started by this process so far."""
    return _started


# KIT

def pdk_root():
    value = os.environ.get("PDK_ROOT")
    if not value:
        raise SimulationError("PDK_ROOT is not set")
    return Path(value)


def models_dir(kit=KIT):
    if kit not in KITS:
        raise SimulationError(f"unknown kit {kit!r}; known: {', '.join(sorted(KITS))}")
    folder = pdk_root() / kit / "libs.tech/ngspice"
    if not folder.is_dir():
        raise SimulationError(f"{folder} is missing: PDK_ROOT holds no {kit}")
    return folder


def model_file(name, kit=KIT):
    path = models_dir(kit) / "models" / name
    if not path.is_file():
        raise SimulationError(f"model file {path} is missing")
    return path


def read_toml(path):
    """A TOML file as a table; an unreadable or garbled file raises SimulationError."""
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path}: {error}") from None


def corners(limits=LIMITS):
    """Corners of the locked specification, by name."""
    table = read_toml(limits)
    kit = table.get("kit")
    if kit not in KITS:
        raise SimulationError(f"{limits}: unknown kit {kit!r}; known: {', '.join(sorted(KITS))}")
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = dict(
                process=corner["process"], vdd=float(corner["vdd"]), temp=float(corner["temp"]),
                res=corner.get("res", "typ"), cap=corner.get("cap", "typ"), kit=kit,
            )
        except KeyError as error:
            raise SimulationError(f"{limits}: corner without {error}") from None
    if not found:
        raise SimulationError(f"{limits}: no [[corner]]")
    return found


def header(corner):
    """Model sections, temperature and supply of one corner."""
    kit = corner.get("kit", KIT)
    mos, res, cap = (model_file(name, kit) for name in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"))
    return "\n".join([
        f".lib {mos} mos_{corner['process']}",
        f".lib {res} res_{corner['res']}",
        f".lib {cap} cap_{corner['cap']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ])


def spiceinit(kit=KIT):
    lines = ["set num_threads=1", f"set rndseed={SEED}"]
    for name in OSDI:
        path = models_dir(kit) / "osdi" / name
        if not path.is_file():
            raise SimulationError(f"OSDI model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def bench(path, corner, netlist=None, includes=()):
    """A project bench with the corner's models, the given includes and the block's netlist, if any."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError(f"{path}: no title line")
    top = [lines[0], header(corner)]
    top += [f'.include "{Path(name).resolve()}"' for name in (*includes, *([netlist] if netlist else []))]
    return "\n".join(top + lines[1:]) + "\n"


# RUN

def run(deck, folder, expect=(), kit=KIT):
    """Run one deck in its own folder and return every 'name = number' it printed.

    A run that exits non-zero, prints an error, leaves out an expected name or
    prints a value that is not a finite number raises SimulationError.
    """
    global _started
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK=kit, PDK_ROOT=str(pdk_root()), HOME=str(folder))
    with _lock:
        _started += 1
    try:
        result = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
            capture_output=True, text=True, timeout=TIMEOUT_S,
        )
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice ran past {TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if ALWAYS.search(line) or (ERROR.search(line) and "warning" not in line.lower()):
            raise SimulationError(f"{folder}: {line.strip()}")
    return figures(result.stdout, folder, expect)


def figures(text, where, expect=()):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise SimulationError(f"{where}: unparsed value in line: {line.strip()}") from None
        if not math.isfinite(number):
            raise SimulationError(f"{where}: {name} is {value}")
        found[name.lower()] = number
    missing = [name for name in expect if name.lower() not in found]
    if missing:
        raise SimulationError(f"{where}: no value printed for {', '.join(missing)}")
    return found


def table(path, expect, rows=None):
    """Columns of a file written by wrdata with wr_vecnames and wr_singlescale set."""
    path = Path(path)
    try:
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error.strerror}") from None
    if not lines:
        raise SimulationError(f"{path} is empty")
    names = [name.lower() for name in lines[0]]
    missing = [name for name in expect if name.lower() not in names]
    if missing:
        raise SimulationError(f"{path}: no column {', '.join(missing)}")
    values = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise SimulationError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            values.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: unparsed line: {' '.join(words)}") from None
    data = np.array(values, dtype=float)
    if rows is not None and len(data) != rows:
        raise SimulationError(f"{path}: {len(data)} rows, {rows} expected")
    if len(data) and not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: a value is not a finite number")
    return {name: data[:, index] for index, name in enumerate(names)}
