"""Noise figure of the passive mixer by harmonic transfer: small tones at every noise source in one transient."""

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import ngspice
from ..two_tone import MeasurementError

# GRID
# Every tone has its own IF bin on a 10 MHz grid (a 100 ns window). The bins are handed out nearest
# 100 MHz first, so the thirty tones fill 10 to 300 MHz and a first-order pair is not symmetric
# about 100 MHz. On the extracted netlist this plan read the NF within 0.003 dB of a 5 MHz plan with
# symmetric pairs and 80 ns of settling at the four corners. The floor is read above 300 MHz,
# because every bin below holds a tone. In the 5 MHz runs the largest unused bin under 25 MHz was at
# most twice the largest above 175 MHz.

GRID_HZ = 10e6
WINDOW_S = 1 / GRID_HZ
LO_BIN = 530                # 5.3 GHz
IF_BIN = 10                 # 100 MHz
TONE_BINS = 30              # tones up to 300 MHz
FLOOR_BINS = 60             # unused bins up to 600 MHz give the floor

# SOURCES AND ORDERS
# The lower and upper tones of each (source, order) take the next two free bins in this order, so
# the pairs that carry most of the noise sit nearest 100 MHz. Order 0 of a channel is one tone, and
# the two channels' order-0 tones take one pair of bins. The even orders are measured as well: a
# switch that conducts for more than half of the LO period is not a 50% square wave, and in the
# first runs on the extracted netlist the channels' second order carried 6 to 16% of the noise.
# The source's even orders vanish by the pair's balance, so its second order is the check of that.
SOURCE = "rf"
CHANNELS = ("m1", "m2")
PAIRS = (("rf", 1), ("m1", 1), ("m2", 1), ("channels", 0), ("m1", 2), ("m2", 2), ("rf", 3), ("m1", 3),
         ("m2", 3), ("m1", 4), ("m2", 4), ("rf", 5), ("m1", 5), ("m2", 5), ("rf", 2))
HIGHEST = 5                 # odd orders above it go into the tail
HIGHEST_EVEN = 4            # and even orders above this one

# LEVELS
# The tones' second-order products fall into every bin, so the largest unused bin bounds what they
# add to a used one. FLOOR_ERROR_DB is the NF error that this bound allows, and every odd or
# baseband tone must stand FLOOR_MARGIN_DB over it. On the 5 MHz grid at tt on the extracted
# netlist the weakest tone stood 18.5 dB over the floor with RF tones of 1 mV and 39.6 dB with
# 0.1 mV, and 0.1 mV and 50 uV read the same NF within 0.002 dB.
SOURCE_OHM = 50.0
EMF_V = 5e-5                # each RF tone, open circuit
CHANNEL_SCALE = 1.5e-5      # A per square root of siemens; a 17 ohm switch carries 3.6 uA
FLOOR_MARGIN_DB = 20.0
FLOOR_ERROR_DB = 0.02
TONE_MIN_V = 1e-12

# TRANSIENT
# Tones reach 26.8 GHz. On the 5 MHz grid at tt a 1 ps step read the NF 0.0002 dB from the 2 ps
# step, and reltol 1e-6 0.0001 dB from 1e-5. With 40 ns of settling the weakest tone stood 49 dB
# or more over the largest unused bin at the four corners, and 80 ns moved the NF by at most
# 0.002 dB at tt and ff_hot.
STEP_S = 2e-12
SETTLE_S = 40e-9
RELTOL = 1e-5
SAMPLES = "noise_window.txt"

# FINGER SWEEP
# The gate of a switch swings from about 0 V to 1.25 V around its bias; the sweep reaches past both ends.
SWEEP_START_V, SWEEP_STOP_V, SWEEP_STEP_V = -0.30, 1.60, 0.01

BOLTZMANN = 1.380649e-23
T0 = 290.0
ZERO_CELSIUS = 273.15


@dataclass(frozen=True)
class Tone:
    source: str
    order: int
    side: int               # +1 above the LO harmonic, -1 below, 0 at baseband
    bin: int                # frequency on the grid
    if_bin: int

    @property
    def name(self):
        return f"{self.source}_k{self.order}{'' if self.side == 0 else ('u' if self.side > 0 else 'l')}"


@dataclass(frozen=True)
class Channel:
    """A switch's channel: the tone current flows from plus to minus, scaled by the square root of
    the switch's conductance at the gate-source voltage that the expression gate gives. With pins,
    the current is shared among the fingers' own terminals (plus, minus, share) instead."""
    name: str
    plus: str
    minus: str
    gate: str
    vgs: tuple              # V
    conductance: tuple      # S, of the whole switch
    pins: tuple = ()

    def terminals(self):
        return self.pins or ((self.plus, self.minus, 1.0),)


# TONE PLAN

def plan(pairs=PAIRS):
    free = iter(sorted(range(1, TONE_BINS + 1), key=lambda number: (abs(number - IF_BIN), number)))
    tones = []
    for source, order in pairs:
        try:
            lower, upper = next(free), next(free)
        except StopIteration:
            raise MeasurementError(f"{len(pairs)} pairs do not fit between 0 and "
                                   f"{TONE_BINS * GRID_HZ / 1e6:g} MHz") from None
        if order == 0:
            tones += [Tone(CHANNELS[0], 0, 0, lower, lower), Tone(CHANNELS[1], 0, 0, upper, upper)]
            continue
        tones += [Tone(source, order, -1, order * LO_BIN - lower, lower),
                  Tone(source, order, +1, order * LO_BIN + upper, upper)]
    check_plan(tones)
    return tones


def landing(tone_bin, harmonic):
    """Bin where a tone lands after mixing with one LO harmonic."""
    return abs(tone_bin - harmonic * LO_BIN)


def check_plan(tones, harmonics=4 * HIGHEST):
    """Every used IF bin is reached by its own tone alone, through any LO harmonic."""
    used = {}
    for tone in tones:
        if tone.bin != int(tone.bin) or tone.if_bin != int(tone.if_bin):
            raise MeasurementError(f"{tone.name} at {tone.bin * GRID_HZ / 1e9:.6g} GHz is off the "
                                   f"{GRID_HZ / 1e6:g} MHz grid")
        if tone.if_bin in used:
            raise MeasurementError(f"{tone.name} and {used[tone.if_bin].name} share IF bin {tone.if_bin}")
        if tone.if_bin % LO_BIN == 0 or not 0 < tone.if_bin < LO_BIN // 2:
            raise MeasurementError(f"{tone.name}: IF bin {tone.if_bin} is not between DC and half the LO")
        used[tone.if_bin] = tone
    for tone in tones:
        if tone.bin <= 0 or tone.bin % LO_BIN == 0:
            raise MeasurementError(f"{tone.name}: bin {tone.bin} is DC or an LO harmonic")
        for harmonic in range(harmonics + 1):
            found = landing(tone.bin, harmonic)
            if found in used and used[found] != tone:
                raise MeasurementError(f"{tone.name} at LO harmonic {harmonic} lands on {used[found].name}'s IF bin {found}")
            if found in used and harmonic != tone.order:
                raise MeasurementError(f"{tone.name} reaches its own IF bin through LO harmonic {harmonic}")


def tone_hz(tone):
    return tone.bin * GRID_HZ


# SWITCH FINGERS

@dataclass(frozen=True)
class Fingers:
    """The switch fingers of a netlist: one finger's size, the fingers of each switch and the
    flattened X and IF pieces of every finger line with its share of the switch."""
    width_m: float
    length_m: float
    counts: dict            # m1, m2
    pins: dict              # m1, m2 -> ((x piece, IF piece, share), ...)


@dataclass(frozen=True)
class FingerSweep:
    """gds of one finger at Vds = 0 against Vgs."""
    vgs: tuple
    gds: tuple


SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)


def spice_number(text, where):
    match = NUMBER.match(text.strip())
    if not match:
        raise MeasurementError(f"{where}: unparsed number {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def switch_fingers(netlist, instance="xdut", cell="mixer_core"):
    """Every sg13_lv_nmos line of the block must be a finger line of M1 (gate on G1, from X to IFP) or
    M2 (gate on G2, from X to IFN); an extracted net's pieces are NET__*. A line of ng fingers of
    total width w counts ng x m fingers of w / ng, and every finger must be of one size."""
    ports, lines, inside = None, [], False
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {netlist}: {error.strerror}") from None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            ports, inside = [word.lower() for word in words[2:]], True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].lower().startswith("x") and "sg13_lv_nmos" in (word.lower() for word in words):
            lines.append(words)
    if ports is None:
        raise MeasurementError(f"{netlist}: no subcircuit {cell}")

    def net(node):
        return node.lower().split("__")[0]

    def flat(node):
        return node.lower() if node.lower() in ports else f"{instance}.{node.lower()}"

    found = {"m1": [], "m2": []}
    sizes = {}
    for words in lines:
        drain, gate, source = words[1:4]
        name = {"g1": "m1", "g2": "m2"}.get(net(gate))
        output = {"m1": "ifp", "m2": "ifn"}.get(name)
        if name is None or {net(drain), net(source)} != {"x", output}:
            raise MeasurementError(f"{netlist}: {words[0]} is not a finger of M1 or M2 ({' '.join(words[1:4])})")
        values = dict(word.lower().split("=", 1) for word in words[5:] if "=" in word)
        for key in ("w", "l"):
            if key not in values:
                raise MeasurementError(f"{netlist}: {words[0]} has no {key}=")
        where = f"{netlist}: {words[0]}"
        count = spice_number(values.get("ng", "1"), where) * spice_number(values.get("m", "1"), where)
        if count < 1 or count != int(count):
            raise MeasurementError(f"{where}: {count:g} fingers")
        size = (spice_number(values["w"], where) / spice_number(values.get("ng", "1"), where),
                spice_number(values["l"], where))
        sizes.setdefault(tuple(round(value * 1e12) for value in size), []).append(words[0])
        x_side, if_side = (drain, source) if net(drain) == "x" else (source, drain)
        found[name].append((flat(x_side), flat(if_side), int(count)))
    for name, fingers in found.items():
        if not fingers:
            raise MeasurementError(f"{netlist}: no finger of {name.upper()}")
    if len(sizes) > 1:
        listed = "; ".join(f"{width / 1e6:g} x {length / 1e6:g} um in {', '.join(names[:3])}"
                           + (" ..." if len(names) > 3 else "") for (width, length), names in sorted(sizes.items()))
        raise MeasurementError(f"{netlist}: the switch fingers differ in size ({listed})")
    (width, length), = sizes
    counts = {name: sum(count for *_, count in fingers) for name, fingers in found.items()}
    pins = {name: tuple((plus, minus, count / counts[name]) for plus, minus, count in fingers)
            for name, fingers in found.items()}
    return Fingers(width * 1e-12, length * 1e-12, counts, pins)


def sweep_deck(fingers, models):
    device = "@n.x1.nsg13_lv_nmos"
    return "\n".join([
        "switch finger of the netlist, gds at Vds = 0", *models,
        "vg g 0 dc 0",
        "vd d 0 dc 0",
        f"x1 d g 0 0 sg13_lv_nmos w={fingers.width_m * 1e6:.6g}u l={fingers.length_m * 1e6:.6g}u",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "set numdgt=15",
        f"save {device}[gds] v(g)",
        f"dc vg {SWEEP_START_V:g} {SWEEP_STOP_V:g} {SWEEP_STEP_V:g}",
        "let vgs = v(g)",
        f"let gds = {device}[gds]",
        "wrdata finger.txt vgs gds",
        ".endc",
        ".end",
    ]) + "\n"


def sweep_finger(fingers, models, folder, kit=ngspice.KIT):
    """One dc sweep of one finger with the run's models and temperature (models, as lines)."""
    rows = round((SWEEP_STOP_V - SWEEP_START_V) / SWEEP_STEP_V) + 1
    try:
        ngspice.run(sweep_deck(fingers, models), folder, kit=kit)
        table = ngspice.table(Path(folder) / "finger.txt", ("vgs", "gds"), rows=rows)
    except ngspice.SimulationError as error:
        raise MeasurementError(f"the dc sweep of the switch finger failed: {error}") from None
    vgs, gds = table["vgs"], table["gds"]
    if np.any(np.diff(vgs) <= 0) or abs(vgs[0] - SWEEP_START_V) > 1e-6 or abs(vgs[-1] - SWEEP_STOP_V) > 1e-6:
        raise MeasurementError(f"{folder}: the finger's sweep does not run from {SWEEP_START_V:g} to {SWEEP_STOP_V:g} V")
    if not gds[-1] > 0:
        raise MeasurementError(f"{folder}: the finger does not conduct at Vgs = {SWEEP_STOP_V:g} V")
    return FingerSweep(tuple(vgs.tolist()), tuple(gds.tolist()))


# DECK

def channel_table(sweep, fingers, name, plus, minus, gate, pins=()):
    """A switch of this many fingers, each of the sweep's gds."""
    gds = fingers * np.asarray(sweep.gds)
    if np.any(gds < -1e-9 * np.max(np.abs(gds))):
        raise MeasurementError("the finger's sweep holds a negative gds")
    return Channel(name, plus, minus, gate, tuple(sweep.vgs), tuple(np.clip(gds, 0, None).tolist()), pins)


def mixer_channels(sweep, fingers, instance="xdut"):
    """M1 from X to IFP and M2 from X to IFN, gates and X probed by their flattened names, and each
    switch's tone shared among its fingers' own pieces of X and of the IF net."""
    x = f"{instance}.x"
    return [channel_table(sweep, fingers.counts["m1"], "m1", x, "ifp", f"v({instance}.g1)-v({x})", fingers.pins["m1"]),
            channel_table(sweep, fingers.counts["m2"], "m2", x, "ifn", f"v({instance}.g2)-v({x})", fingers.pins["m2"])]


def mixer_circuit(cell="mixer_core"):
    """The specification's conditions around the block; the RF source's EMF node is rfemf."""
    return [
        "vsupply vdd 0 {vdd}",
        "* RF SOURCE",
        f"rrf rfemf rf {SOURCE_OHM:g}",
        "* LO SOURCES",
        "vlop lopemf 0 dc 0 sin(0 0.6 5.3g)",
        "rlop lopemf lop 50",
        "vlon lonemf 0 dc 0 sin(0 -0.6 5.3g)",
        "rlon lonemf lon 50",
        "* IF LOAD, NOISELESS",
        "rifp ifp 0 500",
        "cifp ifp 0 0.5p",
        "rifn ifn 0 500",
        "cifn ifn 0 0.5p",
        f"xdut rf lop lon ifp ifn vdd 0 {cell}",
    ]


def _phase(index):
    return round(0.7 * index % (2 * math.pi), 4)


def _pwl(values, table):
    points = ", ".join(f"{x:.4f}, {y:.6g}" for x, y in zip(*table))
    return f"pwl({values}, {points})"


def deck(title, header, circuit, channels, tones, step=STEP_S, settle=SETTLE_S, reltol=RELTOL,
         outputs=("ifp", "ifn")):
    """A transient of the circuit with every tone at its source. The circuit must hold the RF source's
    resistor from node rfemf; the deck drives rfemf. header is the model and corner part, as lines."""
    if settle < 0:
        raise MeasurementError(f"settling of {settle!r} s is negative")
    steps = WINDOW_S / step
    if abs(steps - round(steps)) > 1e-6:
        raise MeasurementError(f"step of {step!r} s does not divide the {WINDOW_S * 1e9:g} ns window")
    by_source = {SOURCE: [], **{channel.name: [] for channel in channels}}
    for index, tone in enumerate(tones):
        if tone.source not in by_source:
            raise MeasurementError(f"{tone.name}: no source {tone.source} in the deck")
        by_source[tone.source].append((index, tone))

    lines = [title, *header, *circuit, "", "* TONES"]
    rf = "+".join(f"{EMF_V:.6g}*sin({2 * math.pi * tone_hz(tone):.12g}*time+{_phase(index)})"
                  for index, tone in by_source[SOURCE]) or "0"
    lines.append(f"brf rfemf 0 v = {rf}")
    probes = []
    for channel in channels:
        roots = (channel.vgs, tuple(math.sqrt(value) for value in channel.conductance))
        low, high = channel.vgs[0], channel.vgs[-1]
        gate = f"min(max({channel.gate}, {low:.4f}), {high:.4f})"
        wave = "+".join(f"sin({2 * math.pi * tone_hz(tone):.12g}*time+{_phase(index)})"
                        for index, tone in by_source[channel.name]) or "0"
        # The tone is made once as a voltage and shared among the fingers by linear sources.
        lines.append(f"b{channel.name} tone_{channel.name} 0 v = {CHANNEL_SCALE:.6g}*{_pwl(gate, roots)}*({wave})")
        for index, (plus, minus, share) in enumerate(channel.terminals()):
            lines.append(f"g{channel.name}_{index} {plus} {minus} tone_{channel.name} 0 {share:.9g}")
        probes.append((f"vgs_{channel.name}", channel.gate))

    start = settle
    stop = settle + WINDOW_S
    lets = [f"let {name} = {expression}" for name, expression in probes]
    prints = [f"let {name}_{end} = vec{end}({name})" for name, _ in probes for end in ("min", "max")]
    shown = " ".join(f"{name}_{end}" for name, _ in probes for end in ("min", "max"))
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        "set numdgt=15",
        f"option reltol={reltol:g} abstol=1e-14 vntol=1e-8 trtol=1e6",
        f"tran {step:g} {stop:.12g} {start:.12g} {step:g}",
        f"let if_out = v({outputs[0]}) - v({outputs[1]})",
        *lets,
        *prints,
        *([f"print {shown}"] if shown else []),
        "linearize if_out",
        f"wrdata {SAMPLES} if_out",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# ANALYSIS

def read(path):
    try:
        columns = ngspice.table(path, ("time", "if_out"))
    except ngspice.SimulationError as error:
        raise MeasurementError(str(error)) from None
    except IndexError:
        raise MeasurementError(f"{path}: no samples under the header") from None
    time = columns["time"]
    if len(time) < 3:
        raise MeasurementError(f"{path}: {len(time)} samples, too few for a window")
    span = time[-1] - time[0]
    step = span / (len(time) - 1)
    if not step > 0:
        raise MeasurementError(f"{path}: time does not increase")
    if np.max(np.abs(np.diff(time) - step)) > 1e-6 * step:
        raise MeasurementError(f"{path}: time is not evenly spaced")
    if abs(span - WINDOW_S) > 1e-3 * step:
        raise MeasurementError(f"{path}: window of {span!r} s is not the {WINDOW_S * 1e9:g} ns grid period")
    highest = max(LO_BIN * (HIGHEST + 1), 1)
    if len(time) - 1 < 4 * highest:
        raise MeasurementError(f"{path}: {len(time) - 1} samples, fewer than 4 per period of "
                               f"{highest * GRID_HZ / 1e9:g} GHz")
    return columns["if_out"][:-1]


def amplitudes(samples):
    spectrum = 2 * np.abs(np.fft.rfft(samples)) / len(samples)
    spectrum[0] /= 2
    return spectrum


def density(tone, temperature_c):
    """One-sided density at the tone's source: V^2/Hz at the RF source, A^2/Hz per siemens in a channel."""
    if tone.source == SOURCE:
        return 4 * BOLTZMANN * T0 * SOURCE_OHM
    return 4 * BOLTZMANN * (temperature_c + ZERO_CELSIUS)


def tail_factor(order=HIGHEST):
    """Sum of (order / k)^2 over k = order + 2, order + 4, and so on."""
    if order % 2:
        return order ** 2 * (math.pi ** 2 / 8 - sum(1 / k ** 2 for k in range(1, order + 1, 2)))
    return order ** 2 * (math.pi ** 2 / 24 - sum(1 / k ** 2 for k in range(2, order + 1, 2)))


def tail_sum(tone, weight=None, count=4000):
    """Power of the orders above the tone's on its side over the tone's own, each side falling as
    1/k^2; weight(frequency_hz) is the relative density of a source that is not white."""
    if weight is None:
        return tail_factor(tone.order)
    offset = tone.bin - tone.order * LO_BIN
    orders = range(tone.order + 2, tone.order + 2 * count, 2)
    found = sum((tone.order / k) ** 2 * weight((k * LO_BIN + offset) * GRID_HZ) for k in orders)
    # the orders past the last, at the last one's weight
    last = orders[-1] + 2
    found += tone.order ** 2 / (2 * (last - 1)) * weight((last * LO_BIN + offset) * GRID_HZ)
    return found / weight(tone_hz(tone))


def figures(output, tones, temperature_c, weight=None):
    """Figures of one window's IF spectrum. weight(frequency_hz) scales a source's density, for a
    source that is not white (a trnoise generator)."""
    used = {tone.if_bin for tone in tones}
    floor_bins = [number for number in range(1, FLOOR_BINS + 1) if number not in used]
    floor = float(np.max(output[floor_bins]))
    powers = {}
    required = []
    for tone in tones:
        level = output[tone.if_bin]
        if level < TONE_MIN_V:
            raise MeasurementError(f"no IF tone of {tone.name} at {tone.if_bin * GRID_HZ / 1e6:g} MHz")
        margin = 20 * math.log10(level / max(floor, 1e-300))
        # An even order may vanish by the circuit's balance, and is then counted at the floor's level.
        if tone.order % 2 == 1 or tone.order == 0:
            required.append(margin)
            if margin < FLOOR_MARGIN_DB:
                raise MeasurementError(f"{tone.name} at {tone.if_bin * GRID_HZ / 1e6:g} MHz is {margin:.1f} dB over "
                                       f"the largest unused bin, less than {FLOOR_MARGIN_DB:g} dB")
        scale = EMF_V if tone.source == SOURCE else CHANNEL_SCALE
        powers[tone] = (level / scale) ** 2 * density(tone, temperature_c) * (weight(tone_hz(tone)) if weight else 1.0)

    source_pair = [power for tone, power in powers.items() if tone.source == SOURCE and tone.order == 1]
    if len(source_pair) != 2:
        raise MeasurementError("the plan has no RF source pair at the first LO harmonic")
    reference = sum(source_pair)

    tail = 0.0
    share = {}
    reach = {}
    for tone, power in powers.items():
        share[tone.source] = share.get(tone.source, 0.0) + power
        reach[tone] = power
        if tone.order in (HIGHEST, HIGHEST_EVEN) and (tone.order % 2 or tone.source != SOURCE):
            beyond = power * tail_sum(tone, weight)
            tail += beyond
            share[tone.source] += beyond
            reach[tone] += beyond
    total = sum(powers.values()) + tail
    even = sum(power for tone, power in powers.items() if tone.order % 2 == 0 and tone.order > 0)

    # BOUND OF THE FLOOR
    def spread(tone):
        return (1 + floor / output[tone.if_bin]) ** 2 - 1

    error = sum(power * spread(tone) for tone, power in reach.items()) / total
    error += sum(powers[tone] * spread(tone) for tone in powers if tone.source == SOURCE and tone.order == 1) / reference
    floor_error = 10 * math.log10(1 + error)
    if floor_error > FLOOR_ERROR_DB:
        raise MeasurementError(f"the largest unused bin could move the NF by {floor_error:.3f} dB, more than "
                               f"{FLOOR_ERROR_DB:g} dB; the tones are too large or the run too coarse")
    result = dict(
        nf_dsb_db=10 * math.log10(total / reference),
        share_source_pct=100 * share.get(SOURCE, 0.0) / total,
        **{f"share_{name}_pct": 100 * share.get(name, 0.0) / total for name in CHANNELS if name in share},
        share_tail_pct=100 * tail / total,
        share_even_pct=100 * even / total,
        floor_margin_db=min(required),
        floor_error_db=floor_error,
    )
    for tone in tones:
        if tone.source == SOURCE and tone.order == 1:
            side = "upper" if tone.side > 0 else "lower"
            result[f"gain_{side}_db"] = 20 * math.log10(output[tone.if_bin] / (EMF_V / 2))
    for name, value in result.items():
        if not math.isfinite(value):
            raise MeasurementError(f"{name} is {value}")
    return result


def check_gates(values, channels):
    for channel in channels:
        low, high = values.get(f"vgs_{channel.name}_min"), values.get(f"vgs_{channel.name}_max")
        if low is None or high is None:
            raise MeasurementError(f"the run printed no range of vgs_{channel.name}")
        if low < channel.vgs[0] or high > channel.vgs[-1]:
            raise MeasurementError(f"{channel.name}: Vgs from {low:.3f} to {high:.3f} V leaves the table "
                                   f"({channel.vgs[0]:g} to {channel.vgs[-1]:g} V)")


def measure(circuit, header, channels, temperature_c, folder, tones=None, step=STEP_S, settle=SETTLE_S,
            reltol=RELTOL, kit=ngspice.KIT, title="mixer noise by harmonic transfer"):
    """Run the deck of one circuit and return its figures. ngspice errors raise SimulationError,
    a window that cannot be measured MeasurementError."""
    tones = tones if tones is not None else plan()
    text = deck(title, header, circuit, channels, tones, step, settle, reltol)
    values = ngspice.run(text, folder, kit=kit)
    check_gates(values, channels)
    output = amplitudes(read(Path(folder) / SAMPLES))
    return figures(output, tones, temperature_c)


def netlist_figures(netlist, models, temperature_c, folder, kit=ngspice.KIT, **options):
    """The mixer bench on a netlist of mixer_core, its channels from a sweep of the netlist's own
    switch finger with the same models (a list of lines holding the corner and temperature)."""
    fingers = switch_fingers(netlist)
    sweep = sweep_finger(fingers, models, Path(folder) / "finger", kit)
    header = [*models, f'.include "{Path(netlist).resolve()}"']
    return measure(mixer_circuit(), header, mixer_channels(sweep, fingers), temperature_c, folder, kit=kit, **options)


def mixer_figures(netlist, corner, device, fingers, folder, **options):
    """The mixer bench on a netlist of mixer_core at one corner (a dict as ngspice.corners gives it).
    device, the caller's switch table, is not used, so that the bench does not share the tool's
    table; fingers must be the netlist's own count of M1 and M2."""
    found = switch_fingers(netlist).counts
    if tuple(fingers) != (found["m1"], found["m2"]):
        raise MeasurementError(f"{netlist}: M1 and M2 have {found['m1']} and {found['m2']} fingers, "
                               f"not {fingers[0]} and {fingers[1]}")
    return netlist_figures(netlist, ngspice.header(corner).splitlines(), corner["temp"], folder,
                           kit=corner.get("kit", ngspice.KIT), **options)


# SIGN-OFF COMMAND

def environment_corner(environment, kit):
    try:
        corner = dict(process=environment["SIGNOFF_PROCESS"], temp=float(environment["SIGNOFF_TEMP"]),
                      vdd=float(environment["SIGNOFF_VDD"]), res=environment.get("SIGNOFF_RES", "typ"),
                      cap=environment.get("SIGNOFF_CAP", "typ"), kit=kit)
    except KeyError as error:
        raise MeasurementError(f"{error.args[0]} is not set") from None
    except ValueError as error:
        raise MeasurementError(f"unparsed corner: {error}") from None
    return environment.get("SIGNOFF_CORNER", corner["process"]), corner


def main(argv=None, environment=None):
    environment = dict(os.environ if environment is None else environment)
    parser = argparse.ArgumentParser(prog="python3 -m dhatura_sizer.mixer.noise")
    parser.add_argument("--kit", default=ngspice.KIT)
    parser.add_argument("--step", type=float, default=STEP_S)
    parser.add_argument("--settle", type=float, default=SETTLE_S)
    args = parser.parse_args(argv)
    try:
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not environment.get(name):
                raise MeasurementError(f"{name} is not set")
        folder = Path(environment["SIGNOFF_DIR"])
        _, corner = environment_corner(environment, args.kit)
        ngspice.models_dir(args.kit)
        header, netlist = (Path(environment[name]).resolve() for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
        for path in (header, netlist):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")
        result = netlist_figures(netlist, [f'.include "{header}"'], corner["temp"], folder, kit=args.kit,
                                 step=args.step, settle=args.settle)
    except (MeasurementError, ngspice.SimulationError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
