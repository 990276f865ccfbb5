VERSION = "xschem version=3.4.7 file_version=1.2"

NMOS = "sg13g2_pr/sg13_lv_nmos.sym"
RPPD = "sg13g2_pr/rppd.sym"
CMIM = "sg13g2_pr/cap_cmim.sym"
PIN_SYMBOLS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
LABEL = "lab_pin.sym"


def sized(name, *keys):
    return " ".join(f'{key}="tcleval($sizes({name},{key}))"' for key in keys)


class Sheet:
    def __init__(self, note, ports):
        self.note = note
        self.directions = dict(ports)
        self.wires = []
        self.parts = []
        self.labels = 0

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.wires.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def place(self, symbol, x, y, attributes, rotation=0, flip=0):
        self.parts.append(f"C {{{symbol}}} {x} {y} {rotation} {flip} {{{attributes}}}")

    def nmos(self, name, x, y):
        attributes = f"name={name}\n{sized(name, 'w', 'l', 'ng')}\nm=1\nmodel=sg13_lv_nmos\nspiceprefix=X"
        self.place(NMOS, x, y, attributes)

    def rppd(self, name, x, y, rotation=0):
        attributes = f"name={name}\n{sized(name, 'w', 'l')}\nm=1\nb=0\nmodel=rppd\nbody=VSS\nspiceprefix=X"
        self.place(RPPD, x, y, attributes, rotation)

    def cmim(self, name, x, y, rotation=0):
        # The top plate (c0) is the first pin. Rotation 1 puts it on the right, rotation 3 on the left.
        attributes = f"name={name}\n{sized(name, 'w', 'l', 'm')}\nmodel=cap_cmim\nspiceprefix=X"
        self.place(CMIM, x, y, attributes, rotation)

    def label(self, net, x, y, right=False):
        self.labels += 1
        self.place(LABEL, x, y, f"name=l{self.labels} lab={net}", flip=int(right))

    def pin(self, net, x, y, rotation=0, flip=0):
        symbol = PIN_SYMBOLS[self.directions[net]]
        self.place(symbol, x, y, f"name=p_{net} lab={net}", rotation, flip)

    def text(self):
        body = [f"v {{{VERSION} {self.note}}}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        return "\n".join(body + self.wires + self.parts) + "\n"


def symbol(note, ports, places, half_width, half_height):
    """Box symbol with one stub per port; places maps each port to (x, y, side)."""
    w, h = half_width, half_height
    lines = [
        f"v {{{VERSION} {note}}}",
        "G {}",
        'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
        "V {}",
        "S {}",
        "E {}",
        f"L 4 {-w} {-h} {w} {-h} {{}}",
        f"L 4 {w} {-h} {w} {h} {{}}",
        f"L 4 {w} {h} {-w} {h} {{}}",
        f"L 4 {-w} {h} {-w} {-h} {{}}",
    ]
    stubs, boxes, names = [], [], []
    for name, direction in ports:
        x, y, side = places[name]
        boxes.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        if side == "left":
            stubs.append(f"L 4 {x} {y} {x + 20} {y} {{}}")
            names.append(f"T {{{name}}} {x + 25} {y - 6} 0 0 0.2 0.2 {{}}")
        elif side == "right":
            stubs.append(f"L 4 {x - 20} {y} {x} {y} {{}}")
            names.append(f"T {{{name}}} {x - 25} {y - 6} 0 1 0.2 0.2 {{}}")
        elif side == "top":
            stubs.append(f"L 4 {x} {y} {x} {y + 20} {{}}")
            names.append(f"T {{{name}}} {x} {y + 24} 0 0 0.2 0.2 {{hcenter=true}}")
        else:
            stubs.append(f"L 4 {x} {y - 20} {x} {y} {{}}")
            names.append(f"T {{{name}}} {x} {y - 40} 0 0 0.2 0.2 {{hcenter=true}}")
    lines += stubs + boxes + names
    lines += [
        "T {@symname} 0 -20 0 0 0.3 0.3 {hcenter=true}",
        "T {@name} 0 10 0 0 0.25 0.25 {hcenter=true}",
    ]
    return "\n".join(lines) + "\n"
