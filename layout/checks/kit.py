import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
LAYER_PROPERTIES = Path(os.environ.get(
    "KIT_LAYERS", PDK_ROOT / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))

# exit codes
CLEAN = 0
FOUND = 1
CANNOT_RUN = 2


class CheckError(Exception):
    """The check cannot run: its input is missing or cannot be read."""


# LAYER TABLE
def kit_layers(path=LAYER_PROPERTIES):
    """Layer names of the kit's layer properties file ("Metal1.drawing") to (layer, datatype)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CheckError(f"cannot read the kit's layer table {path}: {error.strerror}") from None
    found = {}
    for name, source in re.findall(r"<name>([^<]*)</name>\s*<source>([^<]*)</source>", text):
        match = re.match(r"(\d+)/(\d+)", source.strip())
        if not match:
            raise CheckError(f"{path}: layer {name!r} has no layer/datatype source ({source!r})")
        found[name.strip()] = (int(match[1]), int(match[2]))
    if not found:
        raise CheckError(f"{path}: no layers found")
    return found


# LAYOUT
def load(gds, cell_name):
    """The layout of gds and its cell cell_name."""
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise CheckError(f"{path} has no cell {cell_name}")
    return layout, cell


class Shapes:
    """Merged, flattened regions of one cell, by the kit's layer names."""

    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.layers = layers

    def source(self, name):
        if name not in self.layers:
            raise CheckError(f"the kit's layer table has no layer {name}")
        return self.layers[name]

    def index(self, name):
        layer, datatype = self.source(name)
        return self.layout.layer(layer, datatype)

    def region(self, name, cell=None):
        region = db.Region((cell or self.cell).begin_shapes_rec(self.index(name)))
        region.merge()
        return region


def parser(description):
    """The command line every check takes: the GDS and its top cell."""
    result = argparse.ArgumentParser(description=description)
    result.add_argument("gds")
    result.add_argument("--cell", default="lna_core")
    return result


def open_cell(options):
    """Shapes of options.cell in options.gds, by the kit's layer names."""
    layers = kit_layers()
    layout, cell = load(options.gds, options.cell)
    return Shapes(layout, cell, layers)


def um(value, dbu):
    return value * dbu


# COMMAND LINE
def run(check, arguments):
    """Runs check(arguments), which returns (report, findings), two lists of lines. Prints both and
    returns the exit code: CLEAN, FOUND on any finding, CANNOT_RUN when an input is unusable."""
    name = Path(sys.argv[0]).stem
    try:
        report, findings = check(arguments)
    except CheckError as error:
        print(f"{name}: cannot run: {error}", file=sys.stderr)
        print(f"{name}: FAIL, cannot run")
        return CANNOT_RUN
    for line in report:
        print(f"{name}: {line}")
    for line in findings:
        print(f"{name}: finding: {line}")
    if findings:
        print(f"{name}: FAIL, {len(findings)} finding(s)")
        return FOUND
    print(f"{name}: PASS")
    return CLEAN
