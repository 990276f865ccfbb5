"""The mixer switch of the kit, one finger at Vds = 0, per corner."""

import hashlib
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import characterise, ngspice

FINGER_WIDTH_UM = 2.0

# SWEEP
# The gate of a switch swings from about 0 V to 1.25 V around its bias; the table reaches past both ends.
VGS_START, VGS_STOP, VGS_STEP = -0.30, 1.60, 0.01
TRIODE_VDS = 0.01           # V, the drain of the triode sweep
RELTOL = 1e-6
OPERATING_POINT = ("gds", "cgs", "cgd", "cgsol", "cgdol", "cgb", "cjs", "cjd")
CACHE_FORMAT = 1


class SwitchError(Exception):
    pass


def points():
    return characterise.points(VGS_START, VGS_STOP, VGS_STEP)


def deck(corner, finger_width_um=FINGER_WIDTH_UM):
    kit = corner.get("kit", ngspice.KIT)
    device = "@n.x1.nsg13_lv_nmos"
    saved = " ".join(f"{device}[{name}]" for name in OPERATING_POINT)
    columns = " ".join(f"{name}" for name in OPERATING_POINT)
    lets = "\n".join(f"let {name} = {device}[{name}]" for name in OPERATING_POINT)
    return f"""mixer switch characterisation, one finger at Vds = 0
.lib {ngspice.model_file('cornerMOSlv.lib', kit)} mos_{corner['process']}
.lib {ngspice.model_file('cornerRES.lib', kit)} res_{corner.get('res', 'typ')}
.temp {corner['temp']:g}
.options reltol={RELTOL:g} abstol=1e-15 vntol=1e-10
vg g 0 dc 0
vd d 0 dc {TRIODE_VDS:g}
{characterise.instance(finger_width_um)}
{characterise.resistors()}
.control
set wr_vecnames
set wr_singlescale

* RPPD PROBES
op
{characterise.resistor_prints()}

* TRIODE CURRENT
dc vg {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}
let vgs = v(g)
let id = -i(vd)
wrdata triode.txt vgs id

* OPERATING POINTS AT VDS = 0
alter vd dc = 0
save {saved} v(g)
dc vg {VGS_START:g} {VGS_STOP:g} {VGS_STEP:g}
let vgs = v(g)
{lets}
wrdata capacitance.txt vgs {columns}
.endc
.end
"""


def cache_key(text, kit=ngspice.KIT):
    digest = hashlib.sha256(f"{CACHE_FORMAT}\n{text}".encode())
    for path in characterise.model_files(kit):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def corner_run(name, corner, folder, finger_width_um=FINGER_WIDTH_UM):
    """One ngspice run of one corner; a second call with the same models reads the cache."""
    text = deck(corner, finger_width_um)
    folder = Path(folder) / name
    cached = folder / f"switch-{cache_key(text, corner.get('kit', ngspice.KIT))}.json"
    if cached.is_file():
        return json.loads(cached.read_text())

    resistances = [f"ohm_{characterise.resistor_name(*probe)}" for probe in characterise.RESISTOR_PROBES]
    values = ngspice.run(text, folder, expect=resistances)
    triode = ngspice.table(folder / "triode.txt", ("vgs", "id"), rows=points())
    table = ngspice.table(folder / "capacitance.txt", ("vgs", *OPERATING_POINT), rows=points())
    result = dict(
        corner=name, temp=corner["temp"], vdd=corner["vdd"], process=corner["process"],
        res=corner.get("res", "typ"), cap=corner.get("cap", "typ"), finger_width_um=finger_width_um,
        finger_length_um=characterise.FINGER_LENGTH_UM, triode_vds=TRIODE_VDS,
        vgs=triode["vgs"].tolist(), id=triode["id"].tolist(),
        **{key: table[key].tolist() for key in OPERATING_POINT},
        rppd={f"{width:g}x{length:g}": values[f"ohm_{characterise.resistor_name(width, length)}"]
              for width, length in characterise.RESISTOR_PROBES},
    )
    check(result, folder)
    cached.write_text(json.dumps(result))
    return result


def check(result, where):
    """A table that cannot be a switch's raises SwitchError."""
    vgs, current = np.asarray(result["vgs"]), np.asarray(result["id"])
    if len(vgs) < 2 or np.any(np.diff(vgs) <= 0):
        raise SwitchError(f"{where}: the gate voltages do not rise")
    # Below threshold the current is leakage at the 1e-14 A level and need not rise.
    conducting = current > 1e-6 * abs(current[-1])
    if current[-1] <= 0 or np.any(np.diff(current[conducting]) <= 0):
        raise SwitchError(f"{where}: the triode current does not rise with the gate voltage")
    for name in ("cgs", "cgd", "cgsol", "cgdol", "cjs", "cjd"):
        if np.any(np.asarray(result[name]) < 0):
            raise SwitchError(f"{where}: {name} is negative")


def characterise_corners(names, folder, limits, workers=2, finger_width_um=FINGER_WIDTH_UM):
    table = ngspice.corners(limits)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise ngspice.SimulationError(f"no corner {', '.join(unknown)} in {limits}; known: {', '.join(table)}")
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {name: pool.submit(corner_run, name, table[name], folder, finger_width_um) for name in names}
        return {name: Switch.from_result(job.result()) for name, job in jobs.items()}


# DEVICE OF ONE CORNER

@dataclass
class Switch:
    corner: str
    vdd: float
    cap: str
    finger_width_um: float
    triode_vds: float
    vgs: np.ndarray
    current: np.ndarray      # triode current of one finger at triode_vds
    columns: dict            # operating points of one finger at Vds = 0
    rppd: dict               # width -> (end ohm, ohm per um of length)

    @classmethod
    def from_result(cls, result):
        lines = {}
        pairs = {}
        for key, ohm in result["rppd"].items():
            width, length = (float(value) for value in key.split("x"))
            pairs.setdefault(width, []).append((length, ohm))
        for width, found in pairs.items():
            (l1, r1), (l2, r2) = sorted(found)[:2]
            slope = (r2 - r1) / (l2 - l1)
            lines[width] = (r1 - slope * l1, slope)
        return cls(corner=result["corner"], vdd=result["vdd"], cap=result.get("cap", "typ"),
                   finger_width_um=result["finger_width_um"], triode_vds=result["triode_vds"],
                   vgs=np.asarray(result["vgs"]), current=np.asarray(result["id"]),
                   columns={name: np.asarray(result[name]) for name in OPERATING_POINT}, rppd=lines)

    def _inside(self, vgs):
        vgs = np.asarray(vgs, dtype=float)
        if np.any(vgs < self.vgs[0] - 1e-9) or np.any(vgs > self.vgs[-1] + 1e-9):
            raise SwitchError(f"Vgs from {np.min(vgs):.3f} to {np.max(vgs):.3f} V leaves the table of {self.corner} "
                              f"({self.vgs[0]:g} to {self.vgs[-1]:g} V)")
        return vgs

    def on_resistance(self, fingers, vgs):
        """Vds over the kit model's triode current of the whole switch at this gate voltage."""
        current = np.interp(self._inside(vgs), self.vgs, self.current)
        if np.any(current <= 0):
            raise SwitchError(f"{self.corner}: no triode current at Vgs = {vgs}")
        return self.triode_vds / (fingers * current)

    def conductance(self, fingers, vgs):
        """Channel conductance at Vds = 0 of the whole switch."""
        return fingers * np.interp(self._inside(vgs), self.vgs, self.columns["gds"])

    def source_side(self, fingers, vgs):
        """Gate capacitance to the source (intrinsic and overlap) of the whole switch."""
        vgs = self._inside(vgs)
        return fingers * (np.interp(vgs, self.vgs, self.columns["cgs"]) + np.interp(vgs, self.vgs, self.columns["cgsol"]))

    def drain_side(self, fingers, vgs):
        vgs = self._inside(vgs)
        return fingers * (np.interp(vgs, self.vgs, self.columns["cgd"]) + np.interp(vgs, self.vgs, self.columns["cgdol"]))

    def gate_capacitance(self, fingers, vgs):
        """Every capacitance at the gate: to source, drain and bulk."""
        bulk = fingers * np.interp(self._inside(vgs), self.vgs, self.columns["cgb"])
        return self.source_side(fingers, vgs) + self.drain_side(fingers, vgs) + bulk

    def junction(self, fingers, side):
        """Junction capacitance of one side at 0 V, taken at Vgs = 0."""
        return fingers * float(np.interp(0.0, self.vgs, self.columns["cjs" if side == "source" else "cjd"]))

    def resistance(self, width_um, length_um):
        if width_um not in self.rppd:
            raise SwitchError(f"{self.corner}: no rppd probe of width {width_um:g} um; "
                              f"known: {', '.join(f'{width:g}' for width in self.rppd)}")
        end, slope = self.rppd[width_um]
        return end + slope * length_um
