import math
from pathlib import Path

import numpy as np
import pytest

from dhatura_sizer import ngspice, record
from dhatura_sizer.mixer import design, idealised, noise, switch
from dhatura_sizer.two_tone import MeasurementError
from project import ROOT

LIMITS = ROOT / "signoff/mixer.limits.toml"
RECORD = ROOT / "design/mixer_core.sizing.toml"
SWITCHES = ROOT / "build/characterise/mixer"
T0_CELSIUS = noise.T0 - noise.ZERO_CELSIUS


# IDEAL SWITCHES
# Each switch is a B-source i = g(t) v whose conductance follows a table of the gate voltage, the
# same table that scales the channel's tones, so the harmonic transfer sees exactly the switch it drives.

def ideal_circuit(channels, gates, crf=None, load_f=None):
    lines = [f"vg{index + 1} g{index + 1} 0 dc {gate[0]:.6f} sin({gate[0]:.6f} {gate[1]:.6f} 5.3g)"
             for index, gate in enumerate(gates)]
    rf = "x" if crf is None else "rf"
    lines.append(f"rrf rfemf {rf} {noise.SOURCE_OHM:g}")
    if crf is not None:
        lines.append(f"crf rf x {crf:.6g}")
    for channel in channels:
        table = noise._pwl(channel.gate, (channel.vgs, channel.conductance))
        lines.append(f"bsw{channel.name} {channel.plus} {channel.minus} i = v({channel.plus},{channel.minus})*{table}")
    for node in ("ifp", "ifn"):
        lines.append(f"r{node} {node} 0 500")
        if load_f is not None:
            lines.append(f"c{node} {node} 0 {load_f:g}")
    return lines


def ideal_channels(vgs, conductance):
    return [noise.Channel("m1", "x", "ifp", "v(g1)", tuple(vgs), tuple(conductance)),
            noise.Channel("m2", "x", "ifn", "v(g2)", tuple(vgs), tuple(conductance))]


# HOLD 1: CLOSED FORM
# Two switches of 20 ohm, on for half of each LO period in antiphase, without capacitors: the
# circuit has no memory and NF = (pi^2/8)(1 + R/Rs) at 290 K. The edges are a tanh of 2 mV on a
# 1 V gate sine (0.06 ps); a Fourier sum of this memoryless circuit puts them 0.021 dB above the
# hard switch, and the harmonic transfer read 2.388 dB against 2.373 dB.

SWITCH_OHM = 20.0
EDGE_V = 0.002
CLOSED_STEP_S = 0.5e-12
CLOSED_FORM_DB = 0.1


def test_closed_form_of_the_memoryless_switch(tmp_path):
    fine = np.linspace(-8 * EDGE_V, 8 * EDGE_V, 161)
    vgs = np.concatenate([[-1.2], fine, [1.2]])
    conductance = 0.5 * (1 + np.tanh(vgs / EDGE_V)) / SWITCH_OHM
    channels = ideal_channels(vgs, conductance)
    circuit = ideal_circuit(channels, [(0.0, 1.0), (0.0, -1.0)])
    result = noise.measure(circuit, [f".temp {T0_CELSIUS:g}"], channels, T0_CELSIUS, tmp_path,
                           step=CLOSED_STEP_S, settle=1e-9)
    closed = 10 * math.log10(math.pi ** 2 / 8 * (1 + SWITCH_OHM / noise.SOURCE_OHM))
    assert abs(result["nf_dsb_db"] - closed) <= CLOSED_FORM_DB, (
        f"harmonic transfer {result['nf_dsb_db']:.3f} dB against the closed form {closed:.3f} dB")
    # hard switching of a balanced pair: no even order, and the tail is exactly the 1/k^2 sum
    assert result["share_even_pct"] < 1.0


# HOLD 2: TRNOISE
# The record's switches as ideal conductances of the tt table along VB + A cos(w_LO t) (the tool's
# gate bias and amplitude), the specification's IF load and the record's Crf as an ideal capacitor.
# Noise by trnoise (seed 1 of the run's .spiceinit) in series with the source's 50 ohm and as
# sqrt(4 k T g(t)) times a unit trnoise across each channel; the output PSD over 10 to 190 MHz,
# bin by bin over the source's DSB conversion (k = 1 tones in the same run, interpolated between
# 10 MHz and 190 MHz), against the harmonic transfer of the same circuit. The trnoise generator is
# white samples every NOISE_STEP_S with straight lines between them, so every source's density
# falls as sinc^4(f NOISE_STEP_S); the harmonic transfer is weighted by the same, tail included.
# Spread: the ratio of the bins has a relative spread near 1, so over M bins one sigma is
# 10 log10(1 + 1/sqrt(M)) dB. The 10 us record (M = 1782) read 3.491 dB with one sigma of 0.101 dB
# against 3.504 dB by harmonic transfer (3.607 dB with white sources), in 141 s. An 8 us record
# read 3.280 dB with one sigma of 0.119 dB, too close to the bound for a hold.

NOISE_STEP_S = 4e-12
STEP_S = 2e-12
SETTLE_S = 20e-9
RECORD_S = 10e-6
SAMPLE_S = 0.25e-9
FILTER_HZ = 1e9
FILTER_F = 1e-12
GAIN_IF_HZ = tuple(np.arange(10e6, 191e6, 20e6))
TONE_V = 1e-3
TRNOISE_DB = 0.3
SPREAD_DB = 0.12


def trnoise_weight(frequency):
    return float(np.sinc(frequency * NOISE_STEP_S) ** 4)


def trnoise_deck(circuit, channels, temperature_c):
    bin_hz = 1 / RECORD_S
    tones = [(if_hz, 5.3e9 + if_hz) for if_hz in GAIN_IF_HZ]
    tones += [(if_hz + bin_hz, 5.3e9 - if_hz - bin_hz) for if_hz in GAIN_IF_HZ]
    source = math.sqrt(4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHM / (2 * NOISE_STEP_S))
    unit = math.sqrt(1 / (2 * NOISE_STEP_S))
    lines = ["mixer noise by trnoise, ideal switches", f".temp {temperature_c:g}", *circuit, "",
             "* NOISE AND TONES", f"vnrf rfemf t0 dc 0 trnoise({source:.6g} {NOISE_STEP_S:g} 0 0)"]
    for index, (_, frequency) in enumerate(tones):
        after = "0" if index == len(tones) - 1 else f"t{index + 1}"
        lines.append(f"vt{index} t{index} {after} dc 0 sin(0 {TONE_V:g} {frequency:.12g} 0 0 {(40 * index) % 360})")
    kelvin = temperature_c + noise.ZERO_CELSIUS
    for index, channel in enumerate(channels):
        roots = (channel.vgs, tuple(math.sqrt(4 * noise.BOLTZMANN * kelvin * value) for value in channel.conductance))
        lines += [f"vu{index} u{index} 0 dc 0 trnoise({unit:.6g} {NOISE_STEP_S:g} 0 0)",
                  f"bn{index} {channel.plus} {channel.minus} i = v(u{index})*{noise._pwl(channel.gate, roots)}"]

    # Four buffered RC sections at 1 GHz keep the noise near 4 GHz out of the 0.25 ns samples.
    resistor = 1 / (2 * math.pi * FILTER_HZ * FILTER_F)
    lines += ["* ANTI-ALIAS FILTER", "eo0 o0 0 ifp ifn 1"]
    for section in range(4):
        lines += [f"ro{section} o{section} f{section} {resistor:.6g}", f"co{section} f{section} 0 {FILTER_F:g}",
                  f"eo{section + 1} o{section + 1} 0 f{section} 0 1"]
    lines += [".control", "set num_threads=1", "set wr_vecnames", "set wr_singlescale", "set numdgt=15",
              f"option reltol={noise.RELTOL:g} abstol=1e-14 vntol=1e-8 trtol=1e6 interp", "save v(o4)",
              f"tran {SAMPLE_S:g} {SETTLE_S + RECORD_S:.12g} {SETTLE_S:g} {STEP_S:g}",
              "let out = v(o4)", "linearize out", "wrdata trnoise_window.txt out", ".endc", ".end"]
    return "\n".join(lines) + "\n", tones


def trnoise_figure(folder, tones):
    columns = ngspice.table(folder / "trnoise_window.txt", ("time", "out"))
    samples = columns["out"][:-1]
    if abs(len(samples) * SAMPLE_S - RECORD_S) > 1e-3 * SAMPLE_S:
        raise MeasurementError(f"{len(samples)} samples for a record of {RECORD_S:g} s")
    spectrum = np.fft.rfft(samples) / len(samples)
    psd = 2 * np.abs(spectrum * len(samples) * SAMPLE_S) ** 2 / RECORD_S
    level = 2 * np.abs(spectrum)

    def bin_of(frequency):
        return int(round(frequency * RECORD_S))

    upper = [(if_hz, level[bin_of(if_hz)] / TONE_V) for if_hz, tone in tones if tone > 5.3e9]
    lower = [(if_hz, level[bin_of(if_hz)] / TONE_V) for if_hz, tone in tones if tone < 5.3e9]
    used = {bin_of(if_hz) for if_hz, _ in tones}
    bins = np.array([number for number in range(bin_of(GAIN_IF_HZ[0]), bin_of(GAIN_IF_HZ[-1]) + 1) if number not in used])
    frequency = bins / RECORD_S
    conversion = sum(np.interp(frequency, *zip(*[(f, gain ** 2) for f, gain in side])) *
                     np.array([trnoise_weight(5.3e9 + sign * f) for f in frequency])
                     for side, sign in ((upper, 1), (lower, -1)))
    ratio = psd[bins] / (4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHM * conversion)
    spread = 10 * math.log10(1 + np.std(ratio) / np.mean(ratio) / math.sqrt(len(ratio)))
    return 10 * math.log10(np.mean(ratio)), spread, len(ratio)


@pytest.fixture(scope="module")
def typical_switch():
    return switch.characterise_corners(["tt"], SWITCHES, LIMITS)["tt"]


def test_trnoise_of_ideal_switches_with_memory(typical_switch, tmp_path):
    corner = ngspice.corners(LIMITS)["tt"]
    inputs = design.Inputs()
    sizes = design.sizes_from_record(record.load(RECORD))
    state, _ = design.predict(inputs, sizes, typical_switch)
    crf = design.network(inputs, sizes, typical_switch).crf
    bias, amplitude = state["bias_v"], state["gate_amplitude_v"]
    sweep = noise.FingerSweep(tuple(typical_switch.vgs), tuple(typical_switch.columns["gds"]))
    channels = [noise.channel_table(sweep, fingers, name, "x", output, gate) for fingers, name, output, gate
                in zip(sizes.fingers, ("m1", "m2"), ("ifp", "ifn"), ("v(g1)", "v(g2)"))]
    circuit = ideal_circuit(channels, [(bias, amplitude), (bias, -amplitude)], crf=crf, load_f=0.5e-12)
    temperature = corner["temp"]

    noise.measure(circuit, [f".temp {temperature:g}"], channels, temperature, tmp_path / "transfer", settle=SETTLE_S)
    output = noise.amplitudes(noise.read(tmp_path / "transfer" / noise.SAMPLES))
    transfer = noise.figures(output, noise.plan(), temperature, weight=trnoise_weight)["nf_dsb_db"]

    text, tones = trnoise_deck(circuit, channels, temperature)
    ngspice.run(text, tmp_path / "trnoise")
    measured, spread, count = trnoise_figure(tmp_path / "trnoise", tones)
    assert spread < SPREAD_DB, f"one sigma of {spread:.3f} dB over {count} bins"
    assert abs(measured - transfer) <= TRNOISE_DB, (
        f"trnoise {measured:.3f} dB (one sigma {spread:.3f} dB) against the harmonic transfer {transfer:.3f} dB")


# TONE PLAN

def test_plan_puts_every_tone_in_its_own_bin_nearest_the_if():
    tones = noise.plan()
    bins = [tone.if_bin for tone in tones]
    assert sorted(bins) == list(range(1, noise.TONE_BINS + 1))
    # the bins go out nearest 100 MHz first, in the order of the pairs
    distance = [abs(number - noise.IF_BIN) for number in bins]
    assert distance == sorted(distance)
    assert [tone.if_bin for tone in tones[:2]] == [noise.IF_BIN, noise.IF_BIN - 1]
    found = {(tone.source, tone.order, tone.side) for tone in tones}
    for source in ("m1", "m2"):
        assert (source, 0, 0) in found
        assert all((source, order, side) in found for order in range(1, 6) for side in (-1, 1))
    assert all(("rf", order, side) in found for order in (1, 2, 3, 5) for side in (-1, 1))
    for tone in tones:
        assert tone.bin == (tone.if_bin if tone.order == 0 else tone.order * noise.LO_BIN + tone.side * tone.if_bin)


def test_plan_refuses_a_tone_off_the_grid():
    tones = noise.plan()
    tones[0] = noise.Tone("rf", 1, -1, tones[0].bin + 0.5, tones[0].if_bin)
    with pytest.raises(MeasurementError, match="off the 10 MHz grid"):
        noise.check_plan(tones)


def test_plan_refuses_two_tones_in_one_bin():
    tones = noise.plan()
    tones[2] = noise.Tone("m1", 1, -1, tones[0].bin, tones[0].if_bin)
    with pytest.raises(MeasurementError, match="share IF bin"):
        noise.check_plan(tones)


def test_plan_refuses_a_tone_that_reaches_a_used_bin_through_another_harmonic():
    # order 3 declared, but 2 x 5.3 GHz + 110 MHz lands on 110 MHz through the second harmonic
    tones = [tone for tone in noise.plan() if tone.if_bin != noise.IF_BIN + 2]
    tones.append(noise.Tone("m1", 3, +1, 2 * noise.LO_BIN + noise.IF_BIN + 2, noise.IF_BIN + 2))
    with pytest.raises(MeasurementError, match="through LO harmonic 2"):
        noise.check_plan(tones)


def test_plan_refuses_more_pairs_than_the_band_holds():
    assert len(noise.plan(noise.PAIRS)) == noise.TONE_BINS
    with pytest.raises(MeasurementError, match="do not fit"):
        noise.plan(noise.PAIRS + (("rf", 7),))


# SPECTRA BY HAND
# Every tone at 0.1 mV at the IF, the source's second order at 1 nV, the unused bins empty unless given.

def spectrum(levels=None, floor=None):
    output = np.zeros(noise.FLOOR_BINS * 2)
    for tone in noise.plan():
        output[tone.if_bin] = 1e-4
        if tone.order == 2 and tone.source == "rf":
            output[tone.if_bin] = 1e-9
    for number, value in (levels or {}).items():
        output[number] = value
    for number, value in (floor or {}).items():
        output[number] = value
    return output


def test_figures_of_a_spectrum_by_hand():
    output = spectrum()
    result = noise.figures(output, noise.plan(), T0_CELSIUS)
    source = 4 * noise.BOLTZMANN * noise.T0 * noise.SOURCE_OHM
    channel = 4 * noise.BOLTZMANN * noise.T0
    rf = (output[noise.IF_BIN + 1] / noise.EMF_V) ** 2 * source
    parts = {"rf": 0.0, "m1": 0.0, "m2": 0.0}
    tail = 0.0
    for tone in noise.plan():
        scale, density = (noise.EMF_V, source) if tone.source == "rf" else (noise.CHANNEL_SCALE, channel)
        power = (output[tone.if_bin] / scale) ** 2 * density
        parts[tone.source] += power
        beyond = 0.0
        if tone.order == 5:
            beyond = power * 25 * (math.pi ** 2 / 8 - 1 - 1 / 9 - 1 / 25)
        if tone.order == 4:
            beyond = power * 16 * (math.pi ** 2 / 24 - 1 / 4 - 1 / 16)
        tail += beyond
        parts[tone.source] += beyond
    total = sum(parts.values())
    assert result["nf_dsb_db"] == pytest.approx(10 * math.log10(total / (2 * rf)), abs=1e-9)
    assert result["share_tail_pct"] == pytest.approx(100 * tail / total)
    assert result["share_m2_pct"] == pytest.approx(100 * parts["m2"] / total)
    assert result["floor_error_db"] < 1e-6


def test_floor_just_past_the_margin_of_a_tone(monkeypatch):
    # a floor this high fails the error bound first, which is set aside here
    monkeypatch.setattr(noise, "FLOOR_ERROR_DB", 100.0)
    tones = noise.plan()
    weakest = 1e-4
    for margin, fails in ((FLOOR := noise.FLOOR_MARGIN_DB) - 0.1, True), (FLOOR + 0.1, False):
        floor = weakest / 10 ** (margin / 20)
        output = spectrum(floor={40: floor})
        if fails:
            with pytest.raises(MeasurementError, match=f"less than {FLOOR:g} dB"):
                noise.figures(output, tones, T0_CELSIUS)
        else:
            assert noise.figures(output, tones, T0_CELSIUS)["floor_margin_db"] == pytest.approx(margin)


def test_floor_takes_the_greatest_unused_bin_in_either_order():
    small, large = 1e-8, 2e-8
    for first, second in ((small, large), (large, small)):
        result = noise.figures(spectrum(floor={31: first, 60: second}), noise.plan(), T0_CELSIUS)
        assert result["floor_margin_db"] == pytest.approx(20 * math.log10(1e-4 / large))


def test_floor_margin_is_the_weakest_tone_in_either_order():
    tones = noise.plan()
    one, other = tones[4], tones[5]  # m2's first-order pair
    for first, second in ((5e-5, 8e-5), (8e-5, 5e-5)):
        result = noise.figures(spectrum({one.if_bin: first, other.if_bin: second}, {45: 1e-7}), tones, T0_CELSIUS)
        assert result["floor_margin_db"] == pytest.approx(20 * math.log10(5e-5 / 1e-7))


def test_floor_error_just_past_its_limit():
    tones = noise.plan()
    for error, fails in ((noise.FLOOR_ERROR_DB * 1.01, True), (noise.FLOOR_ERROR_DB * 0.99, False)):
        output = spectrum()
        low, high = 0.0, 1e-5
        for _ in range(60):
            middle = (low + high) / 2
            output = spectrum(floor={40: middle})
            try:
                found = noise.figures(output, tones, T0_CELSIUS)["floor_error_db"]
            except MeasurementError:
                found = math.inf
            low, high = (middle, high) if found < error else (low, middle)
        output = spectrum(floor={40: high if fails else low})
        if fails:
            with pytest.raises(MeasurementError, match="could move the NF"):
                noise.figures(output, tones, T0_CELSIUS)
        else:
            assert noise.figures(output, tones, T0_CELSIUS)["floor_error_db"] <= noise.FLOOR_ERROR_DB


def test_an_even_order_at_the_floor_is_counted_not_refused():
    output = spectrum(floor={40: 1e-8})
    result = noise.figures(output, noise.plan(), T0_CELSIUS)
    assert result["share_even_pct"] > 0


def test_a_missing_tone_is_refused():
    tone = noise.plan()[3]
    with pytest.raises(MeasurementError, match=f"no IF tone of {tone.name}"):
        noise.figures(spectrum({tone.if_bin: 0.0}), noise.plan(), T0_CELSIUS)


def test_tails_of_odd_and_even_orders():
    assert noise.tail_factor(5) == pytest.approx(sum((5 / k) ** 2 for k in range(7, 200001, 2)), rel=1e-4)
    assert noise.tail_factor(4) == pytest.approx(sum((4 / k) ** 2 for k in range(6, 200001, 2)), rel=1e-4)
    for tone in noise.plan():
        if tone.order in (4, 5):
            assert noise.tail_sum(tone, lambda frequency: 1.0) == pytest.approx(noise.tail_factor(tone.order), rel=1e-4)


# WINDOW FILES
# Written as wrdata writes them: a header, then time and the differential IF.

def write_window(path, step=noise.STEP_S, span=noise.WINDOW_S, jitter=0.0, text=None):
    rows = round(span / step) + 1
    time = noise.SETTLE_S + np.arange(rows) * span / (rows - 1)
    time[rows // 2] += jitter * step
    values = 1e-3 * np.sin(2 * np.pi * (noise.IF_BIN + 1) * noise.GRID_HZ * (time - time[0]))
    lines = ["time if_out", *(f"{t:.15e} {v:.15e}" for t, v in zip(time, values))]
    if text is not None:
        lines[rows // 2] = text
    path.write_text("\n".join(lines) + "\n")
    return path


def test_window_reads_its_tone(tmp_path):
    output = noise.amplitudes(noise.read(write_window(tmp_path / "window.txt")))
    assert output[noise.IF_BIN + 1] == pytest.approx(1e-3, rel=1e-6)


def test_window_spacing_just_past_its_tolerance(tmp_path):
    assert len(noise.read(write_window(tmp_path / "inside.txt", jitter=0.9e-6))) > 0
    with pytest.raises(MeasurementError, match="not evenly spaced"):
        noise.read(write_window(tmp_path / "outside.txt", jitter=1.1e-6))


def test_window_length_just_past_its_tolerance(tmp_path):
    assert len(noise.read(write_window(tmp_path / "inside.txt", span=noise.WINDOW_S + 0.9e-3 * noise.STEP_S))) > 0
    with pytest.raises(MeasurementError, match="is not the 100 ns grid period"):
        noise.read(write_window(tmp_path / "outside.txt", span=noise.WINDOW_S + 1.1e-3 * noise.STEP_S))


def test_window_too_coarse_for_the_highest_tone(tmp_path):
    least = 4 * noise.LO_BIN * (noise.HIGHEST + 1)
    assert len(noise.read(write_window(tmp_path / "inside.txt", step=noise.WINDOW_S / least))) == least
    with pytest.raises(MeasurementError, match="fewer than 4 per period"):
        noise.read(write_window(tmp_path / "outside.txt", step=noise.WINDOW_S / (least - 1)))


def test_window_with_an_unparsed_line(tmp_path):
    with pytest.raises(MeasurementError, match="unparsed line"):
        noise.read(write_window(tmp_path / "window.txt", text="1.0e-08 nan?"))


def test_window_that_was_never_written(tmp_path):
    with pytest.raises(MeasurementError, match="cannot read"):
        noise.read(tmp_path / "window.txt")


def test_window_with_a_header_only(tmp_path):
    (tmp_path / "window.txt").write_text("time if_out\n")
    with pytest.raises(MeasurementError):
        noise.read(tmp_path / "window.txt")


# GATE RANGE

def test_gate_range_just_past_either_end_of_the_table():
    channels = ideal_channels([-0.3, 0.0, 1.6], [0.0, 0.0, 0.1])
    inside = {f"vgs_{name}_{end}": value for name in ("m1", "m2") for end, value in (("min", -0.3), ("max", 1.6))}
    noise.check_gates(inside, channels)
    for key, value in (("vgs_m2_min", -0.301), ("vgs_m1_max", 1.601)):
        with pytest.raises(MeasurementError, match="leaves the table"):
            noise.check_gates({**inside, key: value}, channels)
    with pytest.raises(MeasurementError, match="no range of vgs_m2"):
        noise.check_gates({key: value for key, value in inside.items() if "m2" not in key}, channels)


def test_negative_gds_in_the_sweep_is_refused():
    stub = sweep_stub()
    broken = noise.FingerSweep(stub.vgs, tuple(-value for value in stub.gds))
    with pytest.raises(MeasurementError, match="negative gds"):
        noise.mixer_channels(broken, fingers_stub())


# DECK

def test_deck_drives_every_source_and_probes_the_gates():
    tones = noise.plan()
    channels = noise.mixer_channels(sweep_stub(), fingers_stub())
    text = noise.deck("title", [".temp 27"], noise.mixer_circuit(), channels, tones)
    assert text.splitlines()[0] == "title"
    assert "bm1 tone_m1 0 v = " in text and "gm1_0 xdut.x ifp tone_m1 0 1" in text
    assert "gm2_0 xdut.x ifn tone_m2 0 1" in text
    assert "let vgs_m1 = v(xdut.g1)-v(xdut.x)" in text
    for tone in tones:
        assert text.count(f"{2 * math.pi * noise.tone_hz(tone):.12g}*time") == 1, tone.name
    assert f"tran 2e-12 {noise.SETTLE_S + 1e-7:.12g} {noise.SETTLE_S:.12g} 2e-12" in text


def test_deck_shares_the_tone_among_the_fingers(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt mixer_core RF LOP LON IFP IFN VDD VSS\n"
                       "X0 x__a1 g1__b1 IFP__c1 VSS sg13_lv_nmos w=2u l=0.13u\n"
                       "X1 IFP g1__b2 x sg13_lv_nmos w=6u l=0.13u ng=3\n"
                       "X2 x__a2 g2 IFN__c2 VSS sg13_lv_nmos w=2.0e-6 l=130n\n.ends\n")
    fingers = noise.switch_fingers(netlist)
    assert fingers.counts == {"m1": 4, "m2": 1}
    text = noise.deck("title", [], noise.mixer_circuit(), noise.mixer_channels(sweep_stub(), fingers), noise.plan())
    assert "gm1_0 xdut.x__a1 xdut.ifp__c1 tone_m1 0 0.25" in text
    assert "gm1_1 xdut.x ifp tone_m1 0 0.75" in text
    assert "gm2_0 xdut.x__a2 xdut.ifn__c2 tone_m2 0 1" in text


def test_fingers_of_the_committed_netlist():
    fingers = noise.switch_fingers(ROOT / "netlist/mixer_core.spice")
    assert fingers.pins == {"m1": (("xdut.x", "ifp", 1.0),), "m2": (("xdut.x", "ifn", 1.0),)}
    sizes = design.sizes_from_record(record.load(RECORD))
    assert (fingers.counts["m1"], fingers.counts["m2"]) == tuple(sizes.fingers)
    assert fingers.width_m == pytest.approx(2e-6) and fingers.length_m == pytest.approx(0.13e-6)


def test_fingers_of_the_idealised_netlist(tmp_path, typical_switch):
    inputs, sizes = idealised.read(RECORD)
    netlist = idealised.write(tmp_path / "mixer_core.spice", inputs, sizes, typical_switch)
    fingers = noise.switch_fingers(netlist)
    assert (fingers.counts["m1"], fingers.counts["m2"]) == tuple(sizes.fingers)
    assert fingers.width_m == pytest.approx(inputs.finger_width_um * 1e-6)


FINGER = "sg13_lv_nmos w=2u l=0.13u"


@pytest.mark.parametrize("body, message", [
    (f"X0 x g1 IFN VSS {FINGER}\nX1 x g2 IFN VSS {FINGER}\n", "not a finger of M1 or M2"),
    (f"X0 x g3 IFP VSS {FINGER}\nX1 x g2 IFN VSS {FINGER}\n", "not a finger of M1 or M2"),
    (f"X1 x g2 IFN VSS {FINGER}\n", "no finger of M1"),
    ("R0 x IFP 100\nR1 x IFN 100\n", "no finger of M1"),
    (f"X0 x g1 IFP VSS {FINGER}\nX1 x g2 IFN VSS sg13_lv_nmos w=2u l=0.15u\n", "fingers differ in size"),
    (f"X0 x g1 IFP VSS {FINGER}\nX1 x g2 IFN VSS sg13_lv_nmos w=4u l=0.13u\n", "fingers differ in size"),
    (f"X0 x g1 IFP VSS {FINGER}\nX1 x g2 IFN VSS sg13_lv_nmos w=4u l=0.13u ng=3\n", "fingers differ in size"),
    (f"X0 x g1 IFP VSS {FINGER}\nX1 x g2 IFN VSS sg13_lv_nmos l=0.13u\n", "has no w="),
    (f"X0 x g1 IFP VSS {FINGER}\nX1 x g2 IFN VSS sg13_lv_nmos w=2q l=0.13u\n", "unparsed number"),
])
def test_fingers_of_a_garbled_netlist(tmp_path, body, message):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(f".subckt mixer_core RF LOP LON IFP IFN VDD VSS\n{body}.ends\n")
    with pytest.raises(MeasurementError, match=message):
        noise.switch_fingers(netlist)


def test_fingers_of_a_netlist_without_the_block(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(MeasurementError, match="no subcircuit mixer_core"):
        noise.switch_fingers(netlist)
    with pytest.raises(MeasurementError, match="cannot read"):
        noise.switch_fingers(tmp_path / "missing.spice")


def test_finger_count_of_the_caller_must_be_the_netlist_own(tmp_path):
    corner = ngspice.corners(LIMITS)["tt"]
    count = record.load(RECORD)["mos"]["M1"]["fingers"]
    with pytest.raises(MeasurementError, match=f"have {count} and {count} fingers, not {count} and {count - 1}"):
        noise.mixer_figures(ROOT / "netlist/mixer_core.spice", corner, None, (count, count - 1), tmp_path)


# FINGER SWEEP
# The sweep of the committed netlist's finger with the run's models gives the switch's gds; the
# tool's own table of the same finger is held against it only here.

def test_sweep_of_the_finger_at_the_corner(tmp_path, typical_switch):
    corner = ngspice.corners(LIMITS)["tt"]
    fingers = noise.switch_fingers(ROOT / "netlist/mixer_core.spice")
    sweep = noise.sweep_finger(fingers, ngspice.header(corner).splitlines(), tmp_path)
    assert sweep.vgs == pytest.approx(tuple(typical_switch.vgs), abs=1e-9)
    assert np.asarray(sweep.gds) == pytest.approx(typical_switch.columns["gds"], rel=1e-4, abs=1e-12)


def test_a_sweep_that_fails_is_refused(tmp_path):
    fingers = noise.switch_fingers(ROOT / "netlist/mixer_core.spice")
    with pytest.raises(MeasurementError, match="dc sweep of the switch finger failed"):
        noise.sweep_finger(fingers, ["* no models"], tmp_path)


# INNER NETS
# A current into xdut.x must come out of IFP and IFN, and the gates read the divider's VB; with
# VDD at 2.4 V both switches are on. On the extracted netlist of the layout the same deck gave
# 1.000 mA out of IFP and IFN together and 1.2000 V at xdut.g1 (X and the gates are labelled there).

def test_injection_reaches_the_inner_nets(tmp_path):
    corner = ngspice.corners(LIMITS)["tt"]
    text = "\n".join([
        "injection into the block's inner nets", ngspice.header({**corner, "vdd": 2.4}),
        f'.include "{ROOT / "netlist/mixer_core.spice"}"',
        "vsupply vdd 0 2.4", "vrf rf 0 0", "vlop lop 0 0", "vlon lon 0 0", "vifp ifp 0 0", "vifn ifn 0 0",
        "iinj 0 xdut.x dc 1m", "xdut rf lop lon ifp ifn vdd 0 mixer_core",
        ".control", "op", "let out_ma = 1e3 * (i(vifp) + i(vifn))", "let gate_v = v(xdut.g1)",
        "let bias_v = v(xdut.vb)", "print out_ma gate_v bias_v", ".endc", ".end", ""])
    values = ngspice.run(text, tmp_path, expect=["out_ma", "gate_v", "bias_v"])
    assert values["out_ma"] == pytest.approx(1.0, abs=1e-3)
    # The gate sits at the divider's tap, which lies between a third and two thirds of the supply.
    assert values["gate_v"] == pytest.approx(values["bias_v"], abs=1e-3)
    assert 0.8 < values["bias_v"] < 1.6


def test_deck_refuses_a_tone_without_its_source():
    tones = noise.plan() + [noise.Tone("m3", 1, 1, noise.LO_BIN + 40, 40)]
    with pytest.raises(MeasurementError, match="no source m3"):
        noise.deck("title", [], noise.mixer_circuit(), noise.mixer_channels(sweep_stub(), fingers_stub()), tones)


def test_deck_refuses_a_step_that_does_not_divide_the_window():
    with pytest.raises(MeasurementError, match="does not divide"):
        noise.deck("title", [], noise.mixer_circuit(), [], [], step=3e-12)


def sweep_stub():
    vgs = np.arange(-0.3, 1.6001, 0.01)
    gds = np.clip(vgs - 0.4, 0, None) * 5e-3 + 1e-12
    return noise.FingerSweep(tuple(vgs.tolist()), tuple(gds.tolist()))


def fingers_stub():
    return noise.Fingers(2e-6, 0.13e-6, {"m1": 20, "m2": 20},
                         {"m1": (("xdut.x", "ifp", 1.0),), "m2": (("xdut.x", "ifn", 1.0),)})


# FAILED RUNS

def test_a_transient_that_ngspice_refuses(tmp_path):
    circuit = ["xdut rf lop lon ifp ifn vdd 0 no_such_cell", *noise.mixer_circuit()[:-1]]
    with pytest.raises(ngspice.SimulationError):
        noise.measure(circuit, [".temp 27"], [], 27.0, tmp_path, tones=[])


BLOCK = ".subckt mixer_core RF LOP LON IFP IFN VDD VSS\n{}.ends\n"
SWITCHES_OF_TWO_SIZES = BLOCK.format("X0 x__1 g1__1 IFP VSS sg13_lv_nmos w=2u l=0.13u\n"
                                     "X1 x__2 g2__1 IFN VSS sg13_lv_nmos w=1u l=0.13u\n")
SWITCHES_OF_ONE_SIZE = BLOCK.format("X0 x__1 g1__1 IFP VSS sg13_lv_nmos w=2u l=0.13u\n"
                                    "X1 x__2 g2__1 IFN VSS sg13_lv_nmos w=2u l=0.13u\n")


def command_environment(tmp_path, cells="* cells\n", **changes):
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text("* header\n")
    netlist.write_text(cells)
    environment = dict(SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_TEMP="27", SIGNOFF_VDD="1.2",
                       SIGNOFF_RES="typ", SIGNOFF_CAP="typ", SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(tmp_path / "run"))
    environment.update(changes)
    return {key: value for key, value in environment.items() if value is not None}


def test_command_with_a_kit_that_does_not_exist(tmp_path, capsys):
    assert noise.main(["--kit", "nokit"], command_environment(tmp_path)) == 1
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_command_with_a_garbled_temperature(tmp_path, capsys):
    assert noise.main([], command_environment(tmp_path, SIGNOFF_TEMP="hot")) == 1
    assert "unparsed corner" in capsys.readouterr().err


def test_command_without_its_netlist(tmp_path, capsys):
    environment = command_environment(tmp_path)
    Path(environment["SIGNOFF_NETLIST"]).unlink()
    assert noise.main([], environment) == 1
    assert "cells.spice is missing" in capsys.readouterr().err


def test_command_without_its_run_folder(tmp_path, capsys):
    assert noise.main([], command_environment(tmp_path, SIGNOFF_DIR=None)) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


def test_command_on_a_netlist_without_switch_fingers(tmp_path, capsys):
    cells = BLOCK.format("R0 x IFP 100\nR1 x IFN 100\n")
    assert noise.main([], command_environment(tmp_path, cells)) == 1
    assert "no finger of M1" in capsys.readouterr().err


def test_command_on_fingers_of_two_sizes(tmp_path, capsys):
    assert noise.main([], command_environment(tmp_path, SWITCHES_OF_TWO_SIZES)) == 1
    assert "fingers differ in size (1 x 0.13 um in X1; 2 x 0.13 um in X0)" in capsys.readouterr().err


def test_command_whose_finger_sweep_fails(tmp_path, capsys):
    # the header holds no models, so ngspice does not know the finger's device
    assert noise.main([], command_environment(tmp_path, SWITCHES_OF_ONE_SIZE)) == 1
    assert "dc sweep of the switch finger failed" in capsys.readouterr().err
    assert (tmp_path / "run/finger/run.sp").is_file()
