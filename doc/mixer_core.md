# mixer_core

`mixer_core` is a single-balanced, voltage-mode passive mixer that moves the 5.4 GHz RF down to a
100 MHz IF with a 5.3 GHz LO. Crf couples the RF input into the common node X, from which two
sg13_lv_nmos switches lead to the IF outputs: M1 to IFP, driven by LOP through Clo1, and M2 to IFN,
driven by LON through Clo2. Both gates are biased at VB through Rg1 and Rg2, and VB is VDD / 2 from
the rppd divider Rtop, Rbot, bypassed by Cbias. The switches carry no DC current, so the divider's
current is the supply current of the block. The LO is a sine, so near each crossing of LOP and LON
both switches conduct for a while, and the 0.5 pF on each IF node holds its charge between the
conduction intervals of its switch. The block therefore acts as a sampling mixer, and its gain over
half the source's amplitude comes out well above the 2 / pi of a memoryless switching mixer.

The tool sizes the block (`dhatura-sizer size mixer_core`, doc/sizer.md, The mixer) and writes
`design/mixer_core.sizing.toml`. The schematic, the layout and the benches read every size from
that record through `design/mixer_core.sizes.tcl`.

| port | direction | connects to |
|---|---|---|
| RF | in | Crf to the switches' common node, from the LNA's output or a 50 ohm source |
| LOP, LON | in | Clo1 and Clo2 to the gates of M1 and M2, the differential LO |
| IFP, IFN | out | drains of M1 and M2, the differential IF |
| VDD | supply | 1.2 V, feeds the bias divider only |
| VSS | supply | ground and substrate |

## Conditions

The benches state the conditions of the specification.

| quantity | value |
|---|---|
| RF | 5.4 GHz from 50 ohm, 10 mV open-circuit amplitude in the conversion bench |
| LO | 5.3 GHz, LOP and LON in antiphase, each from a 50 ohm source of 0.6 V open-circuit amplitude |
| IF load | 500 ohm with 0.5 pF from each of IFP and IFN to VSS |
| conversion gain | differential IF amplitude at 100 MHz over half the RF source's open-circuit amplitude |
| LO leakage | power at 5.3 GHz in the RF source's 50 ohm |
| supply current | `.op` with the LO and RF sources at 0 V and the IF load attached |

`benches/mixer_core/conversion.sp` runs a transient on a fixed 2 ps step, lets 4 periods of the
100 MHz grid settle and writes the next 10 ns. The post script (`python3 -m
dhatura_sizer.mixer.spectrum`) takes one FFT of that coherent window and prints conv_gain_db and
lo_leak_dbm. It fails when the window is not a whole number of IF periods, when the IF does not end
where it began, on an unparsed line and on a missing file. `benches/mixer_core/bias.sp` prints
idd_ma and VB. In runs on the record, 4 settling periods at 2 ps read the gain within 0.005 dB of
40 periods at 1 ps at all four corners.

## Sizes

| device | size |
|---|---|
| M1, M2 | 20 fingers of 2 um by 0.13 um (40 um) each |
| Crf | 4 MIM units of 25.5 um square |
| Clo1, Clo2 | one MIM unit of 27.5 um square each |
| Cbias | one MIM unit of 20 um square |
| Rg1, Rg2 | rppd 0.5 um by 12 um |
| Rtop, Rbot | rppd 0.5 um by 13.7 um |

The design order chose the gate bias at VDD / 2 (the highest ratio whose least gain over the
corners keeps the tool's 1 dB margin, since a higher gate bias raises IIP3 in the plan's first
run), then the widest switch with that margin, 20 fingers, since a lower Ron is what NF and IIP3 want.
Wider switches lose gain at ff_hot, where the two switches overlap most. Crf costs 0.21 dB against an infinite capacitor, the LO reaches
the gate at 95% of the amplitude that an infinite Clo would give, and Rg1 and Rg2 keep at least 10
times the gate's reactance at 5.3 GHz.

## Figures after extraction

The block is signed off on Magic's extraction with wire resistance (`parasitics = "rc"`).
`signoff run signoff/mixer.toml` on c0413d4 ended SIGNOFF OPEN, with DRC, LVS, PEX, the LEF and
the rebuilt views passing, every built row met and the three faults caught. The open rows are iip3,
nf_dsb and their stretch rows, whose benches are not built yet (signoff/pending). Beside each
measured figure stands the tool's prediction from `make size` on the same record.

| corner | VB (V) | idd tool / extracted (mA) | conv_gain tool / extracted (dB) | lo_leak extracted (dBm) |
|---|---|---|---|---|
| tt | 0.600 | 0.0845 / 0.0841 | 5.16 / 4.59 | -112.3 |
| ss_hot | 0.570 | 0.0724 / 0.0721 | 5.62 / 5.06 | -118.1 |
| ff_cold | 0.630 | 0.0992 / 0.0986 | 4.35 / 3.78 | -108.7 |
| ff_hot | 0.630 | 0.0975 / 0.0969 | 3.17 / 2.62 | -108.5 |

VB is the bias bench's figure and equals the tool's to the millivolt. The extracted gain lies
0.55 to 0.57 dB under the prediction at every corner. The equations hold the switches and their
junctions but none of the wiring, and the extraction adds 190 fF of wiring capacitance, 37 fF of it
from X to VSS under the bottom plates of Crf. The least margin is 0.62 dB on conv_gain at ff_hot.
The tool prints the leakage of the balanced record as its floor of -200 dBm, because it models two
equal switches. The extracted leakage comes from what is left of the layout's asymmetry.

Over 20 mismatch samples at tt, conv_gain_mc lay between 4.520 dB (sample 11) and 4.680 dB
(sample 20), and lo_leak_mc between -94.98 dBm (sample 18) and -68.98 dBm (sample 6), 29 dB inside
the limit of -40 dBm.

| fault | what it changes | caught by | figures |
|---|---|---|---|
| lo_switch_half_width | M1 at 10 fingers in the record | spec:lo_leak | -31.05, -31.13, -30.78 and -30.62 dBm at tt, ss_hot, ff_cold and ff_hot; the tool predicted -31.7, -31.8, -31.3 and -31.1 dBm |
| if_short | a Metal1 wire from IFP to IFN in the placement | lvs | the ports IFP and IFN are shorted |
| mixer_ron_inverted | the triode current table of the switch reversed in the tool | `make check-mixer-ron` | Ron off by far more than 10% |

The tool's Ron at the LO's peak gate voltage (17.32, 21.14, 14.93 and 18.52 ohm at tt, ss_hot,
ff_cold and ff_hot) lies within 1% of an ngspice `.op` of the kit switch at the same gate voltage
(tests/test_mixer_ron.py).

## Layout

The block measures 133.72 um by 132.58 um (17,729 um2). The two switches, their LO inputs, Clo1 and
Clo2, Rg1 and Rg2 and the IF lines are drawn once and placed as mirror images about the vertical
axis. Crf is split into two mirrored halves of two units on the axis, and the divider and Cbias
lie on the axis too. Each switch has its own substrate guard ring, and a Metal4 VSS spine runs down
the axis between them. Every port is labelled on metal in the top cell, and the LEF is
`views/mixer_core.lef`.

The extraction of the run above gives the two sides the same capacitance to VSS to the attofarad:

| nets | to VSS (fF) | total (fF) |
|---|---|---|
| IFP, IFN | 8.568, 8.568 | 16.990, 16.990 |
| G1, G2 (gates) | 19.155, 19.155 | 28.408, 28.408 |
| LOP, LON | 3.475, 3.475 | 8.467, 8.467 |
| X | 37.296 | 79.856 |

`make check-layout` runs the latch-up rule LU.b and the space beside wide metal on this GDS, and
both pass. The layout script builds for other sizes of the switches, resistors and capacitors
(tests/test_mixer_layout.py). An odd count of Crf units is drawn whole on the axis and is then not
mirror-exact, and the divider and Cbias are not mirrored. The four rppd bodies have floating body
nodes in the extraction, tied through 1e15 ohm.

## Not yet run

IIP3 and the double-sideband NF have no bench yet, so neither row is measured, and the comparison of
the equations with ngspice on an idealised netlist is not built. The crossings of the
specification's ranges were not run on this block.
