"""Idealised netlist of a sizing record, for the comparison of the equations with ngspice.

The netlist has the topology of lna_core with the kit's sg13_lv_nmos in the finger form of the
extracted netlist, and ideal elements of exactly the values that the equations take for the MIM
capacitors, the gate feeds, Rout and the stated wiring. The spirals and pads are the stated models
of the benches. The supply is ideal and the gates are held by ideal sources at the voltages of the
record's own mirror references, taken from an operating point of the kit's devices.
"""

from pathlib import Path

from .. import characterise, ngspice
from . import design

ROOT = Path(__file__).resolve().parents[3]
MODELS = (ROOT / "models/spiral.lib", ROOT / "models/pad.lib")
QUALITIES = (11.0, 1e6)


def fingers(name, count, nodes, width_um):
    finger = characterise.instance(width_um)
    return [finger.replace("x1 d g 0 0", f"x{name}_{index} {nodes}") for index in range(count)]


def header(corner, inputs):
    """Model sections, temperature, supply and the parameters of the stated spiral and pad models."""
    return [
        ngspice.header(corner),
        f".param f0={inputs.frequency:.6g} spiral_q={inputs.spiral_q:.6g}",
        f".param pad_c={inputs.pad_c:.6g} pad_r={inputs.pad_r:.6g}",
        *(f'.include "{path}"' for path in MODELS),
    ]


def reference_deck(corner, inputs, sizes):
    """Operating point of the two mirror references (Rref and diode) with the kit's devices."""
    width = inputs.reference_width_um
    diode1 = fingers("m3", sizes.m3, "g3 g3 0 0", sizes.diode1_width_um)
    diode2 = fingers("m4", sizes.m4, "g4 g4 0 0", sizes.diode2_width_um)
    return "\n".join([
        "lna_core mirror references",
        ngspice.header(corner),
        "vdd vdd 0 {vdd}",
        f"xrref1 vdd g3 0 rppd w={width:g}u l={sizes.rref1_um:g}u b=0",
        *diode1,
        f"xrref2 vdd g4 0 rppd w={width:g}u l={sizes.rref2_um:g}u b=0",
        *diode2,
        ".control",
        "op",
        "let gate1_v = v(g3)",
        "let gate2_v = v(g4)",
        "print gate1_v gate2_v",
        ".endc",
        ".end",
    ]) + "\n"


def reference_gates(corner, inputs, sizes, folder):
    values = ngspice.run(reference_deck(corner, inputs, sizes), folder, expect=("gate1_v", "gate2_v"))
    return values["gate1_v"], values["gate2_v"]


def block(inputs, sizes, corner_device, gates):
    """Element lines of the idealised lna_core between the nodes in, out, vdd and ground."""
    mim = design.MIM_CORNER[corner_device.cap]
    feed = {name: corner_device.resistance(*inputs.fixed_resistors[name]) for name in ("Rb1", "Rb2")}
    c1, c2 = design.tank_trims(inputs, sizes)
    capacitors = dict(cin=inputs.cin, c1=c1, cc=inputs.cc, c2=c2, cb2=inputs.mim("Cb2"), c3=sizes.c3,
                      cm=sizes.cm, cdec=inputs.mim("Cdec"))
    wiring = inputs.wiring
    width = inputs.finger_width_um
    return [
        "* SUPPLY AND GATE BIAS",
        "vdd vdd 0 {vdd}",
        f"vgate1 g3 0 dc {gates[0]:.6f}",
        f"vgate2 g4 0 dc {gates[1]:.6f}",
        "* BLOCK",
        f"ccin g1 rfin {capacitors['cin'] * mim:.6g}",
        f"rb1 g3 g1 {feed['Rb1']:.6g}",
        *fingers("m1", sizes.m1, "d1 g1 s1 0", width),
        f"cc1 d1 0 {capacitors['c1'] * mim:.6g}",
        f"ccc d1 s2 {capacitors['cc'] * mim:.6g}",
        f"cc2 s2 0 {capacitors['c2'] * mim:.6g}",
        *fingers("m2", sizes.m2, "d2 g2 s2 0", width),
        f"rb2 g4 g2 {feed['Rb2']:.6g}",
        f"ccb2 g2 0 {capacitors['cb2'] * mim:.6g}",
        f"cc3 d2 out {capacitors['c3'] * mim:.6g}",
        f"ccm out 0 {capacitors['cm'] * mim:.6g}",
        f"rout out 0 {inputs.rout:.6g}",
        f"ccdec vdd 0 {capacitors['cdec'] * mim:.6g}",
        "* STATED WIRING",
        f"cwrfin rfin 0 {wiring['rfin']:.6g}",
        f"cwgate g1 0 {wiring['gate']:.6g}",
        f"cwd1 d1 0 {wiring['d1']:.6g}",
        f"cws2 s2 0 {wiring['s2']:.6g}",
        f"cwd2 d2 0 {wiring['drain2']:.6g}",
        f"cwout out 0 {wiring['rfout']:.6g}",
        "* SPIRALS AND PADS",
        f"xlg in rfin 0 spiral l={sizes.lg:.6g}",
        f"xls s1 0 0 spiral l={sizes.ls:.6g}",
        f"xl1 vdd d1 0 spiral l={sizes.l1:.6g}",
        f"xl2 s2 0 0 spiral l={sizes.l2:.6g}",
        f"xl3 vdd d2 0 spiral l={sizes.l3:.6g}",
        "xpadin in 0 pad",
        "xpadout out 0 pad",
    ]


def deck(title, corner, inputs, sizes, corner_device, gates, ports, control):
    return "\n".join([title, *header(corner, inputs), *block(inputs, sizes, corner_device, gates), *ports, ".control",
                      *control, ".endc", ".end"]) + "\n"
