"""Batch ngspice runs with the kit's models, one run folder and one thread each."""

import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = "ihp-sg13g2"
ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/lna.limits.toml"
OSDI = ("psp103.osdi", "r3_cmc.osdi", "mosvar.osdi")
TIMEOUT_S = 600  # a hung simulator is an error, never a result

FIGURE = re.compile(r"^\s*([A-Za-z_@][\w.\[\]@#]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"(^|\s)(error|fatal|abort|could not find|unknown subckt|no such vector|cannot|failed)",
                   re.IGNORECASE)
# A floating node or a stalled transient leaves only a warning, but its result is not trusted.
ALWAYS = re.compile(r"singular matrix|timestep too small", re.IGNORECASE)


class SimulationError(Exception):
    pass


def models_dir():
    return PDK_ROOT / KIT / "libs.tech/ngspice"


def corners(limits=LIMITS):
    """Corners of the locked specification, by name."""
    with open(limits, "rb") as handle:
        table = tomllib.load(handle)
    if table.get("kit") != KIT:
        raise SimulationError(f"{limits}: kit {table.get('kit')!r} is not {KIT}")
    found = {}
    for corner in table.get("corner", []):
        try:
            found[corner["name"]] = dict(
                process=corner["process"], vdd=float(corner["vdd"]), temp=float(corner["temp"]),
                res=corner.get("res", "typ"), cap=corner.get("cap", "typ"),
            )
        except KeyError as error:
            raise SimulationError(f"{limits}: corner without {error}") from None
    if not found:
        raise SimulationError(f"{limits}: no [[corner]]")
    return found


def header(corner):
    """Model sections, temperature and supply of one corner."""
    models = models_dir() / "models"
    for name in ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"):
        if not (models / name).is_file():
            raise SimulationError(f"model file {models / name} is missing")
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{corner['process']}",
        f".lib {models}/cornerRES.lib res_{corner['res']}",
        f".lib {models}/cornerCAP.lib cap_{corner['cap']}",
        f".temp {corner['temp']:g}",
        f".param vdd={corner['vdd']:g}",
    ])


def spiceinit():
    lines = ["set num_threads=1"]
    for name in OSDI:
        path = models_dir() / "osdi" / name
        if not path.is_file():
            raise SimulationError(f"OSDI model {path} is missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def run(deck, folder, expect=()):
    """Run one deck in its own folder and return every 'name = number' it printed.

    A run that exits non-zero, prints an error, leaves out an expected name or
    prints a value that is not a finite number raises SimulationError.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(PDK_ROOT), HOME=str(folder))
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

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{folder}: unparsed value in line: {line.strip()}") from None
        if not math.isfinite(value):
            raise SimulationError(f"{folder}: {name} is {text}")
        figures[name.lower()] = value
    missing = [name for name in expect if name.lower() not in figures]
    if missing:
        raise SimulationError(f"{folder}: no value printed for {', '.join(missing)}")
    return figures


def bench(path, corner, netlist, includes=()):
    """A project bench with the corner's models, the given includes and the block's netlist."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise SimulationError(f"{path}: no title line")
    top = [lines[0], header(corner)]
    top += [f'.include "{Path(name).resolve()}"' for name in (*includes, netlist)]
    return "\n".join(top + lines[1:]) + "\n"
