"""Design order of the passive mixer: gate bias, switch width, coupling capacitors, bias resistors."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from ..lna.design import MIM_CORNER, mim_capacitance
from . import equations
from .equations import TWO_PI, Conditions, Network, TrackAndHold


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Inputs:
    conditions: Conditions = Conditions()
    finger_width_um: float = 2.0
    length_um: float = 0.13
    resistor_width_um: float = 0.5
    unit_side_um: float = 25.5          # MIM unit of Crf
    gain_margin_db: float = 1.0         # over the conv_gain limit, at every corner
    coupling_loss_db: float = 0.25      # that Crf may cost against an infinite capacitor
    gate_drive: float = 0.95            # of the gate amplitude behind an infinite Clo
    gate_resistor: float = 10.0         # Rg over the gate's reactance at the LO, at least
    bias_decoupling: float = 0.01       # Cbias's reactance at the LO over Rg, at most
    idd_share: float = 0.5              # of the idd limit that the divider may draw at its worst corner
    search_harmonics: int = 16          # LO harmonics each side in the noise sums of the balance search
    ratios: tuple = tuple(round(0.40 + 0.025 * step, 3) for step in range(9))
    finger_counts: tuple = tuple(range(8, 42, 2))
    first_fingers: int = 20             # of each switch while the bias is chosen
    first_crf_units: int = 4
    first_clo_side_um: float = 25.5
    first_rg_um: float = 19.0


@dataclass(frozen=True)
class Sizes:
    fingers: tuple = (20, 20)
    ratio: float = 0.5
    crf_units: int = 4
    clo_side_um: float = 25.5
    rg_um: float = 19.0
    cbias_side_um: float = 25.5
    top_um: float = 11.5
    bottom_um: float = 11.5


def capacitance(side_um, count, corner_cap="typ"):
    return mim_capacitance(side_um, side_um, count) * MIM_CORNER[corner_cap]


def network(inputs, sizes, switch, divider=True):
    """The equations' network of a sizing at one corner; without divider the bias is ratio x VDD."""
    rg = switch.resistance(inputs.resistor_width_um, sizes.rg_um)
    clo = capacitance(sizes.clo_side_um, 1, switch.cap)
    if divider:
        top = switch.resistance(inputs.resistor_width_um, sizes.top_um)
        bottom = switch.resistance(inputs.resistor_width_um, sizes.bottom_um)
        bias = equations.gate_bias(switch.vdd, top, bottom)
    else:
        bias = sizes.ratio * switch.vdd
    return Network(fingers=tuple(sizes.fingers), bias_v=bias,
                   crf=capacitance(inputs.unit_side_um, sizes.crf_units, switch.cap), clo=(clo, clo), rg=(rg, rg))


def predict(inputs, sizes, switch, divider=True):
    net = network(inputs, sizes, switch, divider)
    model = TrackAndHold(switch, net, inputs.conditions)
    amplitude = model.amplitudes[0]
    state = dict(conv_gain_db=model.conversion_gain_db(), bias_v=net.bias_v, gate_amplitude_v=amplitude,
                 ron_ohm=float(switch.on_resistance(sizes.fingers[0], net.bias_v + amplitude)),
                 lo_load_ff=1e15 * equations.lo_load(switch, sizes.fingers[0], net.bias_v, amplitude, net.clo[0],
                                                     net.rg[0], inputs.conditions))
    if divider:
        top = switch.resistance(inputs.resistor_width_um, sizes.top_um)
        bottom = switch.resistance(inputs.resistor_width_um, sizes.bottom_um)
        state["idd_ma"] = 1e3 * equations.supply_current(switch.vdd, top, bottom)
    return state, model


def least_gain(inputs, sizes, switches, divider=False):
    gains = {name: predict(inputs, sizes, switch, divider)[0]["conv_gain_db"] for name, switch in switches.items()}
    corner = min(gains, key=gains.get)
    return gains[corner], corner


# DESIGN ORDER

def choose_ratio(inputs, switches, limit, report):
    """The highest bias ratio whose least gain keeps its margin. A higher bias widens the overlap of the
    switches, which costs gain and raises the IIP3."""
    sizes = Sizes(fingers=(inputs.first_fingers,) * 2, crf_units=inputs.first_crf_units,
                  clo_side_um=inputs.first_clo_side_um, rg_um=inputs.first_rg_um)
    report(f"1. gate bias ratio (VB over VDD), {inputs.first_fingers} fingers per switch: least gain over the corners")
    chosen = None
    for ratio in inputs.ratios:
        gain, corner = least_gain(inputs, replace(sizes, ratio=ratio), switches)
        meets = gain >= limit + inputs.gain_margin_db
        report(f"   {ratio:.3f}  {gain:6.2f} dB at {corner:8s} {'meets' if meets else 'short of'} "
               f"{limit + inputs.gain_margin_db:g} dB")
        if meets:
            chosen = ratio
    if chosen is None:
        raise DesignError(f"no bias ratio keeps the conversion gain {inputs.gain_margin_db:g} dB over {limit:g} dB")
    report(f"   chosen {chosen:.3f}")
    return replace(sizes, ratio=chosen)


def choose_fingers(inputs, sizes, switches, limit, report):
    """The widest switch whose least gain keeps its margin. A wider switch lowers Ron, which the noise
    figure and the IIP3 want, and widens the overlap, which costs gain where the switches are fastest."""
    report("2. switch width: least gain over the corners, Ron at the gate's peak and the LO load at tt")
    tt = switches.get("tt", next(iter(switches.values())))
    chosen = None
    for count in inputs.finger_counts:
        trial = replace(sizes, fingers=(count, count))
        gain, corner = least_gain(inputs, trial, switches)
        state = predict(inputs, trial, tt, divider=False)[0]
        meets = gain >= limit + inputs.gain_margin_db
        report(f"   {count:3d} x {inputs.finger_width_um:g} um  {gain:6.2f} dB at {corner:8s} Ron {state['ron_ohm']:6.2f} ohm  "
               f"LO load {state['lo_load_ff']:6.1f} fF  {'meets' if meets else 'short of'} {limit + inputs.gain_margin_db:g} dB")
        if meets:
            chosen = count
    if chosen is None:
        raise DesignError("no switch width keeps the conversion gain margin")
    report(f"   chosen {chosen} fingers ({chosen * inputs.finger_width_um:g} um)")
    return replace(sizes, fingers=(chosen, chosen))


def least_margin(inputs, sizes, switches, limits, temperatures):
    """The least margin of nf_dsb and iip3 over the corners, in dB, with the row and corner that set it,
    or None when the conversion gain misses its own margin somewhere."""
    found = []
    for name, switch in switches.items():
        state, model = predict(inputs, sizes, switch, divider=False)
        if state["conv_gain_db"] < limits["conv_gain"] + inputs.gain_margin_db:
            return None
        found.append((limits["nf_dsb"] - model.noise_figure_db(temperatures[name], inputs.search_harmonics), "nf_dsb", name))
        found.append((model.iip3_dbm() - limits["iip3"], "iip3", name))
    return min(found)


def balance(inputs, sizes, switches, limits, temperatures, report):
    """Switch width, then the bias ratio again, each the one whose least margin of nf_dsb and iip3 is
    greatest with the gain keeping its margin. A wider switch loads the LO and narrows the gate's swing,
    and a higher bias widens the overlap at the fast corners, so neither is best at its largest."""
    steps = (("switch width", "fingers", [(count, count) for count in inputs.finger_counts]),
             ("bias ratio", "ratio", list(inputs.ratios)))
    for letter, (title, key, values) in zip("bc", steps):
        report(f"2{letter}. {title}: least margin of nf_dsb and iip3 over the corners")
        best = None
        for value in values:
            trial = replace(sizes, **{key: value})
            found = least_margin(inputs, trial, switches, limits, temperatures)
            label = f"{value[0]:3d} fingers" if key == "fingers" else f"ratio {value:.3f}"
            if found is None:
                report(f"   {label}  gain short of its margin")
                continue
            report(f"   {label}  {found[0]:6.2f} dB ({found[1]} at {found[2]})")
            if best is None or found[0] > best[0]:
                best = (found[0], trial)
        if best is None:
            raise DesignError(f"no {title} keeps the conversion gain margin")
        sizes = best[1]
        report(f"   chosen {sizes.fingers[0]} fingers, ratio {sizes.ratio:.3f}")
    return sizes


def choose_couplings(inputs, sizes, switches, report):
    report("3. coupling capacitors and bias resistors")
    reference = replace(sizes, crf_units=1000)

    # Crf is drawn as two mirrored halves, so its count is even. With three units the layout left
    # the switch sides unequal and the balanced leak rose from -112 to -68 dBm at tt.
    for units in range(2, 21, 2):
        trial = replace(sizes, crf_units=units)
        loss = max(predict(inputs, reference, switch, False)[0]["conv_gain_db"]
                   - predict(inputs, trial, switch, False)[0]["conv_gain_db"] for switch in switches.values())
        if loss <= inputs.coupling_loss_db:
            sizes = trial
            report(f"   Crf {units} x {inputs.unit_side_um:g} um units, {loss:.3f} dB under an infinite capacitor")
            break
    else:
        raise DesignError("no Crf of up to 20 units keeps the coupling loss")

    # Clo: the gate's amplitude against an infinite capacitor, at each corner
    def drive(side, switch):
        net = network(inputs, replace(sizes, clo_side_um=side), switch, divider=False)
        found = equations.gate_amplitude(switch, sizes.fingers[0], net.bias_v, net.clo[0], net.rg[0], inputs.conditions)
        ideal = equations.gate_amplitude(switch, sizes.fingers[0], net.bias_v, 1.0, net.rg[0], inputs.conditions)
        return found / ideal

    for side in np.arange(5.0, 30.01, 0.5):
        share = min(drive(float(side), switch) for switch in switches.values())
        if share >= inputs.gate_drive:
            sizes = replace(sizes, clo_side_um=round(float(side), 2))
            report(f"   Clo one {side:g} um square, gate amplitude {100 * share:.1f}% of an infinite capacitor's")
            break
    else:
        raise DesignError("no Clo of one square up to 30 um keeps the gate drive")

    # Rg against the gate's reactance at the LO; rppd is lowest at the bcs corners
    omega = TWO_PI * inputs.conditions.lo_hz
    needed = 0.0
    for switch in switches.values():
        net = network(inputs, sizes, switch, divider=False)
        cgg = equations.effective_capacitance(lambda v: switch.gate_capacitance(sizes.fingers[0], v), net.bias_v,
                                              inputs.conditions.lo_amplitude_v)
        end, slope = switch.rppd[inputs.resistor_width_um]
        needed = max(needed, (inputs.gate_resistor / (omega * cgg) - end) / slope)
    rg_um = math.ceil(needed * 2) / 2
    sizes = replace(sizes, rg_um=rg_um)
    least = min(switch.resistance(inputs.resistor_width_um, rg_um) for switch in switches.values())
    report(f"   Rg {inputs.resistor_width_um:g} x {rg_um:g} um, {least / 1e3:.2f} kohm at its lowest corner")

    # Cbias against Rg, at its lowest corner
    target = 1 / (omega * inputs.bias_decoupling * least)
    for side in np.arange(5.0, 30.01, 0.5):
        if min(capacitance(float(side), 1, switch.cap) for switch in switches.values()) >= target:
            sizes = replace(sizes, cbias_side_um=round(float(side), 2))
            report(f"   Cbias one {side:g} um square, at least {target * 1e12:.2f} pF")
            break
    else:
        raise DesignError("no Cbias of one square up to 30 um decouples VB")
    return sizes


def choose_divider(inputs, sizes, switches, idd_limit_ma, report):
    """Rtop and Rbot for the chosen ratio at tt, long enough that the worst corner draws its share of the
    idd limit."""
    tt = switches.get("tt", next(iter(switches.values())))
    end, slope = tt.rppd[inputs.resistor_width_um]
    total = max(switch.vdd for switch in switches.values()) / (inputs.idd_share * idd_limit_ma * 1e-3)
    for _ in range(50):
        bottom_um = round((sizes.ratio * total - end) / slope, 2)
        top_um = round(((1 - sizes.ratio) * total - end) / slope, 2)
        trial = replace(sizes, top_um=top_um, bottom_um=bottom_um)
        worst = max(1e3 * equations.supply_current(switch.vdd, switch.resistance(inputs.resistor_width_um, top_um),
                                                   switch.resistance(inputs.resistor_width_um, bottom_um))
                    for switch in switches.values())
        if worst <= inputs.idd_share * idd_limit_ma:
            report(f"4. divider: Rtop {inputs.resistor_width_um:g} x {top_um:g} um, Rbot {inputs.resistor_width_um:g} x "
                   f"{bottom_um:g} um, {worst:.3f} mA at the worst corner")
            return trial
        total *= 1.02
    raise DesignError("no divider length meets the supply current share")


def design(inputs, switches, limits, temperatures, report=print):
    """Sizes of the mixer by the design order; limits holds conv_gain, nf_dsb, iip3 and idd of the
    specification, temperatures each corner's in C."""
    sizes = choose_ratio(inputs, switches, limits["conv_gain"], report)
    sizes = choose_fingers(inputs, sizes, switches, limits["conv_gain"], report)
    sizes = balance(inputs, sizes, switches, limits, temperatures, report)
    sizes = choose_couplings(inputs, sizes, switches, report)
    return choose_divider(inputs, sizes, switches, limits["idd"], report)


def half_width(sizes):
    """The fault lo_switch_half_width: M1 at half its fingers."""
    return replace(sizes, fingers=(max(1, sizes.fingers[0] // 2), sizes.fingers[1]))


# SIZING RECORD

GENERATED = "# Generated by 'dhatura-sizer size mixer_core' (make size); do not edit. Change the tool's inputs instead."


def record_text(inputs, sizes, misses=()):
    conditions = inputs.conditions
    lines = [GENERATED, "", "[block]", 'cell = "mixer_core"', 'kit = "ihp-sg13g2"', f"rf_ghz = {conditions.rf_hz / 1e9:g}",
             f"lo_ghz = {conditions.lo_hz / 1e9:g}", f"if_mhz = {conditions.if_hz / 1e6:g}", "vdd = 1.2", "",
             "# TRANSISTORS", "# M1 is driven from LOP and feeds IFP, M2 from LON and feeds IFN; width is per finger", ""]
    for name, count in zip(("M1", "M2"), sizes.fingers):
        lines += [f"[mos.{name}]", 'model = "sg13_lv_nmos"', f"finger_width_um = {inputs.finger_width_um:.2f}",
                  f"fingers = {count}", f"length_um = {inputs.length_um:.2f}", ""]
    lines += ["# RESISTORS", "# Rtop and Rbot divide VDD to the gate bias VB; Rg1 and Rg2 feed the gates from VB", ""]
    width = inputs.resistor_width_um
    for name, length in (("Rtop", sizes.top_um), ("Rbot", sizes.bottom_um), ("Rg1", sizes.rg_um), ("Rg2", sizes.rg_um)):
        lines += [f"[res.{name}]", 'model = "rppd"', f"width_um = {width:.2f}", f"length_um = {length:.2f}", ""]
    lines += ["# CAPACITORS", "# count is the number of equal MIM units in parallel", ""]
    for name, side, count in (("Crf", inputs.unit_side_um, sizes.crf_units), ("Clo1", sizes.clo_side_um, 1),
                              ("Clo2", sizes.clo_side_um, 1), ("Cbias", sizes.cbias_side_um, 1)):
        lines += [f"[cap.{name}]", 'model = "cap_cmim"', f"width_um = {side:.2f}", f"length_um = {side:.2f}",
                  f"count = {count}", ""]
    lines += ["[prediction]", "# Rows that the equations predict missed with the tool's margins; the sign-off measures them.",
              "misses = [", *(f'    "{line}",' for line in misses), "]"]
    return "\n".join(lines) + "\n"


def sizes_from_record(record, inputs=Inputs()):
    """Sizes of a sizing record, for predictions of a committed or patched record."""
    mos, res, cap = record["mos"], record["res"], record["cap"]
    for name in ("M1", "M2"):
        if abs(mos[name]["finger_width_um"] - inputs.finger_width_um) > 1e-9:
            raise DesignError(f"{name}: the equations know the {inputs.finger_width_um:g} um finger only")
    if abs(cap["Crf"]["width_um"] - inputs.unit_side_um) > 1e-9:
        raise DesignError(f"Crf: the equations know the {inputs.unit_side_um:g} um unit only")
    if res["Rg1"]["length_um"] != res["Rg2"]["length_um"] or cap["Clo1"]["width_um"] != cap["Clo2"]["width_um"]:
        raise DesignError("the equations take Rg1 = Rg2 and Clo1 = Clo2")
    return Sizes(fingers=(mos["M1"]["fingers"], mos["M2"]["fingers"]), crf_units=cap["Crf"]["count"],
                 clo_side_um=cap["Clo1"]["width_um"], rg_um=res["Rg1"]["length_um"],
                 cbias_side_um=cap["Cbias"]["width_um"], top_um=res["Rtop"]["length_um"],
                 bottom_um=res["Rbot"]["length_um"])
