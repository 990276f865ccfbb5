"""Idealised netlist of the mixer's sizing record, for the comparison of the equations with ngspice.

The subcircuit has the ports of mixer_core, the kit's sg13_lv_nmos switches in the finger form of
the extracted netlist, and ideal elements of exactly the values that the equations take at the
corner for Crf, Clo1, Clo2, Rg1 and Rg2. VB is an ideal source at the tool's VB of that corner, so
the divider, Cbias and the supply carry nothing. The LO sources and the IF load are the bench's.
"""

from pathlib import Path

from .. import characterise, record
from . import design

PORTS = "RF LOP LON IFP IFN VDD VSS"


def fingers(name, count, nodes, width_um):
    finger = characterise.instance(width_um)
    return [finger.replace("x1 d g 0 0", f"x{name}_{index} {nodes}", 1) for index in range(count)]


def read(path):
    """Inputs and sizes of a mixer sizing record."""
    inputs = design.Inputs()
    return inputs, design.sizes_from_record(record.load(path), inputs)


def subcircuit(inputs, sizes, switch):
    """The idealised mixer_core at the corner of this switch table."""
    net = design.network(inputs, sizes, switch)
    width = inputs.finger_width_um
    return "\n".join([
        f".subckt mixer_core {PORTS}",
        "* GATE BIAS",
        f"vvb VB VSS dc {net.bias_v:.6f}",
        f"rg1 VB G1 {net.rg[0]:.6g}",
        f"rg2 VB G2 {net.rg[1]:.6g}",
        "* COUPLING",
        f"ccrf RF X {net.crf:.6g}",
        f"cclo1 LOP G1 {net.clo[0]:.6g}",
        f"cclo2 LON G2 {net.clo[1]:.6g}",
        "* SWITCHES",
        *fingers("m1", net.fingers[0], "IFP G1 X VSS", width),
        *fingers("m2", net.fingers[1], "IFN G2 X VSS", width),
        ".ends mixer_core",
    ]) + "\n"


def write(path, inputs, sizes, switch):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* idealised mixer_core at {switch.corner}\n" + subcircuit(inputs, sizes, switch))
    return path
