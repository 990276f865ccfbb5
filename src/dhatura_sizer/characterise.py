"""Characterisation of sg13_lv_nmos per corner, in the finger form of the extracted netlist."""

import hashlib
import json
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import ngspice

# FINGER FORM
# `signoff extract signoff/lna.toml lna_core` writes M1 and M2 as one sg13_lv_nmos instance per
# finger, with no ng, the finger's own diffusion and pre_layout=0. Inner fingers carry these
# diffusion figures (the two end fingers of a device have 0.68p and 4.68u on their outer side).
FINGER_LENGTH_UM = 0.13
FINGER_DIFFUSION = dict(ad="0.38p", pd="2.38u", as_="0.38p", ps="2.38u")

# BIAS OF THE TABLE
# M1 of the first cut carries about 3.5 mA in 40 fingers at tt; the table is taken at that
# current per finger, with the drain at the corner's supply.
BIAS_CURRENT_PER_FINGER_A = 87.5e-6
NOISE_FREQUENCY_HZ = 5.4e9

# SWEEP
# Counts, not times: Vgs and Vds steps of the Id grid. The model has inner nodes (its gate
# resistance), so each point is a Newton solution: at the default reltol of 1e-3 single points of
# the grid were off by 5e-4 of their current, which the third derivatives of the spline magnify.
RELTOL = 1e-8
# Bulk-source voltages of further Id grids, for the body effect's share of the Taylor coefficients
# (M2's source sits above its bulk and moves with the signal).
BODY_PLANES = (-0.30, -0.20, -0.10, -0.05, 0.05)
SWEEP = dict(vgs_start=0.30, vgs_stop=1.00, vgs_step=0.01, vds_start=0.10, vds_stop=1.30, vds_step=0.05)
OPERATING_POINT = ("ids", "gm", "gmb", "gds", "vth", "cgs", "cgd", "cgsol", "cgdol", "cjd", "cjs", "sid", "rg", "vgs",
                   "vds")

# SMALL-SIGNAL TABLE
# Operating points over Vgs at the corner's supply, so that the equations take gm, gmb, gds and the
# capacitances at the bias that a sizing chooses rather than at the table's bias.
TABLE_VGS = tuple(round(0.40 + 0.05 * step, 2) for step in range(12))
TABLE = ("ids", "gm", "gmb", "gds", "cgs", "cgd", "cgsol", "cgdol")


def points(start, stop, step):
    return int(round((stop - start) / step)) + 1


def instance(finger_width_um):
    diffusion = FINGER_DIFFUSION
    return (f"x1 d g 0 0 sg13_lv_nmos w={finger_width_um:g}u l={FINGER_LENGTH_UM:g}u "
            f"ad={diffusion['ad']} pd={diffusion['pd']} as={diffusion['as_']} ps={diffusion['ps']} pre_layout=0")


# RPPD PROBES
# Two lengths at each width that the record uses give the sheet and end resistance per corner.
RESISTOR_PROBES = [(1.0, 10.0), (1.0, 20.0), (0.5, 4.0), (0.5, 12.0)]
RESISTOR_VOLTAGE = 0.5


def resistor_name(width_um, length_um):
    return f"w{width_um:g}l{length_um:g}".replace(".", "p")


def resistors():
    lines = []
    for width, length in RESISTOR_PROBES:
        name = resistor_name(width, length)
        lines += [f"vr{name} r{name} 0 dc {RESISTOR_VOLTAGE:g}", f"xr{name} r{name} 0 0 rppd w={width:g}u l={length:g}u b=0"]
    return "\n".join(lines)


def resistor_prints():
    lines = []
    for width, length in RESISTOR_PROBES:
        name = resistor_name(width, length)
        lines += [f"let ohm_{name} = {RESISTOR_VOLTAGE:g} / -i(vr{name})", f"print ohm_{name}"]
    return "\n".join(lines)


def table_name(index, name):
    return f"sst{index}_{name}"


def table_lines(device):
    lines = []
    for index, vgs in enumerate(TABLE_VGS):
        lines += [f"alter vg dc = {vgs:g}", "op"]
        lines += [f"let {table_name(index, name)} = {device}[{name}]" for name in TABLE]
        lines.append("print " + " ".join(table_name(index, name) for name in TABLE))
    return "\n".join(lines)


def body_lines(sweep):
    lines = []
    for index, vbs in enumerate(BODY_PLANES):
        lines += [f"alter vb dc = {vbs:g}",
                  f"dc vg {sweep['vgs_start']:g} {sweep['vgs_stop']:g} {sweep['vgs_step']:g} "
                  f"vd {sweep['vds_start']:g} {sweep['vds_stop']:g} {sweep['vds_step']:g}",
                  "let vgs = v(g)", "let vds = v(d)", "let id = -i(vd)", f"wrdata grid_body{index}.txt vgs vds id"]
    return "\n".join(lines + ["alter vb dc = 0"])


def deck(corner, finger_width_um, sweep=SWEEP):
    device = "@n.x1.nsg13_lv_nmos"
    probes = "\n".join(f"let op_{name} = {device}[{name}]" for name in OPERATING_POINT)
    vdd = corner["vdd"]
    kit = corner.get('kit', ngspice.KIT)
    return f"""sg13_lv_nmos characterisation, one finger
.lib {ngspice.model_file('cornerMOSlv.lib', kit)} mos_{corner['process']}
.lib {ngspice.model_file('cornerRES.lib', kit)} res_{corner.get('res', 'typ')}
.temp {corner['temp']:g}
.options reltol={RELTOL:g} abstol=1e-15 vntol=1e-10
vg g 0 dc 0.6 ac 1
vd d 0 dc {vdd:g}
vb b 0 dc 0
hsense out 0 vd 1
{instance(finger_width_um).replace("x1 d g 0 0", "x1 d g 0 b")}
{resistors()}
.control
set wr_vecnames
set wr_singlescale

* BIAS OF THE TABLE
dc vg 0.2 1.2 0.001
let id = -i(vd)
meas dc vgs_bias find v(g) when id={BIAS_CURRENT_PER_FINGER_A:g}
alter vg dc = vgs_bias
op
{probes}
print {" ".join(f"op_{name}" for name in OPERATING_POINT)}
noise v(out) vg lin 1 {NOISE_FREQUENCY_HZ:g} {NOISE_FREQUENCY_HZ:g}
let sid_noise = onoise_spectrum^2
print sid_noise

* ZERO-BIAS DRAIN CONDUCTANCE
alter vd dc = 0
op
let gd0 = {device}[gds]
print gd0
alter vd dc = {vdd:g}
{resistor_prints()}

* SMALL-SIGNAL TABLE
{table_lines(device)}

* ID GRID
dc vg {sweep['vgs_start']:g} {sweep['vgs_stop']:g} {sweep['vgs_step']:g} vd {sweep['vds_start']:g} {sweep['vds_stop']:g} {sweep['vds_step']:g}
let vgs = v(g)
let vds = v(d)
let id = -i(vd)
wrdata grid.txt vgs vds id
{body_lines(sweep)}
.endc
.end
"""


def model_files(kit=ngspice.KIT):
    models = ngspice.models_dir(kit)
    files = sorted((models / "models").glob("sg13g2_moslv*.lib"))
    files += [models / "models/cornerMOSlv.lib", models / "osdi/psp103.osdi"]
    return files


CACHE_FORMAT = 4  # raised whenever the stored result gains a field


def cache_key(text, kit=ngspice.KIT):
    digest = hashlib.sha256(f"{CACHE_FORMAT}\n{text}".encode())
    for path in model_files(kit):
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()[:16]


def corner_run(name, corner, folder, finger_width_um, sweep=SWEEP):
    """One ngspice run of one corner; a second call with the same models and sweep reads the cache."""
    text = deck(corner, finger_width_um, sweep)
    folder = Path(folder) / name
    cached = folder / f"characterisation-{cache_key(text, corner.get('kit', ngspice.KIT))}.json"
    if cached.is_file():
        return json.loads(cached.read_text())

    resistances = [f"ohm_{resistor_name(*probe)}" for probe in RESISTOR_PROBES]
    table_names = [table_name(index, name) for index in range(len(TABLE_VGS)) for name in TABLE]
    values = ngspice.run(text, folder, expect=[f"op_{name}" for name in OPERATING_POINT] + ["sid_noise", "gd0"]
                         + resistances + table_names)
    rows = points(sweep["vgs_start"], sweep["vgs_stop"], sweep["vgs_step"]) * \
        points(sweep["vds_start"], sweep["vds_stop"], sweep["vds_step"])
    grid = ngspice.table(folder / "grid.txt", ("vgs", "vds", "id"), rows=rows)
    body = [ngspice.table(folder / f"grid_body{index}.txt", ("vgs", "vds", "id"), rows=rows)
            for index in range(len(BODY_PLANES))]
    result = dict(
        corner=name, temp=corner["temp"], vdd=corner["vdd"], process=corner["process"],
        res=corner.get("res", "typ"), cap=corner.get("cap", "typ"),
        finger_width_um=finger_width_um, finger_length_um=FINGER_LENGTH_UM,
        operating_point={key: values[f"op_{key}"] for key in OPERATING_POINT},
        sid_noise=values["sid_noise"], noise_frequency_hz=NOISE_FREQUENCY_HZ, gd0=values["gd0"],
        rppd={f"{width:g}x{length:g}": values[f"ohm_{resistor_name(width, length)}"]
              for width, length in RESISTOR_PROBES},
        grid={key: grid[key].tolist() for key in ("vgs", "vds", "id")},
        body_grids=[dict(vbs=vbs, **{key: plane[key].tolist() for key in ("vgs", "vds", "id")})
                    for vbs, plane in zip(BODY_PLANES, body)],
        table=dict(vgs=list(TABLE_VGS), **{name: [values[table_name(index, name)] for index in range(len(TABLE_VGS))]
                                          for name in TABLE}),
    )
    if abs(result["operating_point"]["ids"] / BIAS_CURRENT_PER_FINGER_A - 1) > 0.01:
        raise ngspice.SimulationError(f"{folder}: bias current {result['operating_point']['ids']:.4g} A "
                                      f"is not the stated {BIAS_CURRENT_PER_FINGER_A:g} A")
    cached.write_text(json.dumps(result))
    return result


def characterise(names, folder, finger_width_um, limits=ngspice.LIMITS, workers=2):
    """Characterise the named corners of the specification, each in its own run folder."""
    table = ngspice.corners(limits)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise ngspice.SimulationError(f"no corner {', '.join(unknown)} in {limits}; known: {', '.join(table)}")
    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        jobs = {name: pool.submit(corner_run, name, table[name], folder, finger_width_um) for name in names}
        return {name: job.result() for name, job in jobs.items()}


def grid_arrays(result):
    grid = result["grid"]
    return tuple(np.asarray(grid[key]) for key in ("vgs", "vds", "id"))
