# lna_core

`lna_core` is sized by the tool (`make size`, doc/sizer.md), which writes
`design/lna_core.sizing.toml`. The schematic, the layout and the testbenches follow that record
without edits elsewhere. This note gives the sizes and the figures after extraction, the supply and
ground conditions, the layout, and the hand calculation of the first cut that the tool replaced.
The hand-over datasheet, with the plots over frequency and the behavioural model, is
views/lna_core_datasheet.md.

## Sizes

| device | size |
|---|---|
| M1 | 43 fingers of 2 um by 0.13 um, guard ring |
| M2 | 28 fingers of 2 um by 0.13 um |
| M3, M4 | 2 and 1 fingers of 2 um, diodes of the mirrors |
| Rref1, Rref2 | rppd 1 um by 13.99 um and by 27.21 um |
| Rb1, Rb2, Rout | rppd 0.5 um by 4.62, 12.17 and 3.85 um |
| Cin, Cc, Cb2, Cdec | 3, 2, 8 and 8 MIM units of 28.4 to 30 um square |
| C1, C2, C3, Cm | 61, 86, 77 and 20 fF of MIM |
| Lg, Ls, L1, L2, L3 | 4.40, 0.61, 4.99, 4.99 and 6.00 nH, stated spirals of Q = 11 |

Rb1, Rb2, Rout, Cin, Cc, Cb2 and Cdec are stated inputs of the tool, kept from the first cut, and
C1 and C2 are the stated trims scaled by step 6c. The rest come from the design order (doc/sizer.md,
Design order), which chose I1 + I2 = 5.60 mA at tt with I1 = 3.64 mA, Vod1 = 0.24 V, Vod2 = 0.22 V,
R_in at 0.7 of R_eq, as Section 5 (2) of the method allows, and C1, C2 and C3 at 0.90 of their
resonance at tt. No candidate met every binding row with the
tool's margins, and the record names the four predicted misses of margin (S21, NF, IIP3 and the
supply current); every limit itself is predicted met.

## Figures after extraction

The block is signed off on Magic's extraction with wire resistance (`parasitics = "rc"`).
`signoff run signoff/lna.toml` on this record ended SIGNOFF PASS, with every row met and the six
faults caught. It gave:

| corner | idd (mA) | S21 (dB) | S11 (dB) | S12 (dB) | K min | mu min |
|---|---|---|---|---|---|---|
| tt | 5.62 | 17.69 | -14.87 | -33.55 | 2.93 | 1.048 |
| ss_hot | 4.55 | 16.52 | -13.88 | -32.74 | 2.99 | 1.044 |
| ff_cold | 6.77 | 17.66 | -20.23 | -35.50 | 2.92 | 1.053 |
| ff_hot | 7.40 | 17.13 | -18.05 | -34.38 | 2.80 | 1.053 |

| corner | NF (dB) | IIP3 (dBm) | IM3 slopes | settle (us) |
|---|---|---|---|---|
| tt | 2.32 | -11.01 | 3.01, 3.01 | 0.054 |
| ss_hot | 2.77 | -9.39 | 3.00, 3.01 | 0.101 |
| ff_cold | 1.84 | -11.56 | 3.01, 3.01 | 0.024 |
| ff_hot | 2.64 | -11.24 | 3.01, 3.01 | 0.021 |

IIP3 above is from the two-tone bench at 64 points a period of the upper tone, in
`signoff run signoff/lna.toml` on 6c2ffbf (SIGNOFF PASS, spec 15 of 15, faults 8 of 8, every
other figure of the tables equal to the earlier run's). The earlier run at 128 points read -11.01,
-9.41, -11.53 and -11.21 dBm, so the coarser step moves no corner by more than 0.05 dB and reads
lower at the fast corners.

Over 20 mismatch samples at tt the supply current reached at most 5.85 mA with a relative spread
of 2.7%, and S21 was at least 17.50 dB with a spread of 0.08 dB. With both ports beyond a shared
20 pH ground return (bench sp_shared), S12 is at most -31.78 dB and K at least 2.57. The bias
bench gives copy ratios of 23.6 (M1 to M3, drawn 21.5) and 25.4 (M2 to M4, drawn 28) at tt. The
stretch rows are measured and missed: NF 2.77 dB at ss_hot against 2.0 dB, and IIP3 -11.56 dBm at
ff_cold against -6 dBm.

The same run with `parasitics = "c"` (`signoff run signoff/lna.toml --only spec` on a copy of the
tree with that line taken out) gave the capacitance-only figures beside them:

| corner | S21 c / rc (dB) | NF c / rc (dB) | S11 c / rc (dB) | IIP3 c / rc (dBm) | idd c / rc (mA) |
|---|---|---|---|---|---|
| tt | 18.38 / 17.69 | 2.15 / 2.32 | -14.12 / -14.87 | -11.81 / -11.01 | 5.73 / 5.62 |
| ss_hot | 17.23 / 16.52 | 2.58 / 2.77 | -13.12 / -13.88 | -10.18 / -9.41 | 4.63 / 4.55 |
| ff_cold | 18.27 / 17.66 | 1.70 / 1.84 | -19.38 / -20.23 | -12.24 / -11.53 | 6.92 / 6.77 |
| ff_hot | 17.76 / 17.13 | 2.45 / 2.64 | -17.30 / -18.05 | -11.95 / -11.21 | 7.56 / 7.40 |

The wire resistance costs 0.6 to 0.7 dB of S21 and 0.15 to 0.2 dB of NF at every corner, and 1 to
2% of the supply current, because the source wiring of M1 and M2 drops about 5 mV. It raises IIP3
by about 0.75 dB with the gain it takes away, so the capacitance-only run misses IIP3 at ff_cold
(-12.24 dBm against -12 dBm), where the sign-off on wire resistance met it by 0.47 dB at 128 points. S12, K, mu
and the settling time barely move. On the first layout, whose VSS was a 2 um Metal4 rail with the
pin in the corner, the same extraction gave S21 of 9.77 dB and NF of 3.91 dB at ss_hot. Shorting
each net's extracted resistors in turn in the sp deck showed VSS between Cdec and the tank
capacitors (15 to 21 ohm) as the cause, ahead of the 20 ohm gate feed of M1. The layout was mended
(Layout, below), and step 6c of the design order (doc/sizer.md) took the tanks' trims below their
resonance at tt, where the untrimmed record measured 15.54 dB at ss_hot on the first mended layout.

The extraction takes Magic's nominal wire, via and contact resistance at every corner, and the
margins of two rows depend on it in opposite senses. A probe that scaled every extracted resistor
of this record by 1.5 gave S21 16.16 dB and NF 2.86 dB at ss_hot (15.99 dB at the ss_bcs crossing),
and by 2 gave 15.80 dB and 2.96 dB. At the fast corners less wire resistance would bring IIP3
toward the capacitance-only -12.24 dBm. The extraction holds no inductance either, and the VSS
return from the tank capacitors to Cdec runs about 400 um (design review W2, W10).

NF is referred to 290 K with noiseless 50 ohm terminations (benches/lna_core/noise.sp), the method
of the tool's comparison. IIP3 is the worse IM3 side of the lower of two levels 5 dB apart, from the
two-tone measurement of the comparison (benches/lna_core/ip3.sp, generated by `python3 -m
dhatura_sizer.two_tone --write-bench benches/lna_core/ip3.sp`). The settling time runs from the end of a 1 us
supply ramp until the supply current stays within 2% of its DC value.

### Margins

The margin of each binding row at its worst corner, after extraction (the run above) and as the
tool predicted it (`make size` on this record, whose printout doc/sizer.md gives), beside the
margin that the tool aims at. A positive margin lies inside the limit.

| row | limit | worst corner | margin after extraction | predicted margin (corner) | the tool's margin |
|---|---|---|---|---|---|
| S21 | at least 16 dB | ss_hot | 0.52 dB | 1.37 dB (ss_hot) | 1.5 dB |
| S11 | at most -10 dB | ss_hot | 3.88 dB | 5.93 dB (tt) | 3 dB |
| NF | at most 3 dB | ss_hot | 0.23 dB | 0.34 dB (ss_hot) | 0.5 dB |
| IIP3 | at least -12 dBm | ff_cold | 0.44 dB | 1.36 dB (tt) | 2 dB |
| supply current | at most 8 mA | ff_hot | 0.60 mA | 0.42 mA (ff_hot) | 0.5 mA |
| S12 | at most -30 dB | ss_hot | 2.74 dB | no equation | none |
| K | at least 1 | ff_hot | 1.80 | no equation | none |
| mu | at least 1 | ss_hot | 0.044 | no equation | none |
| start-up | at most 2 us | ss_hot | 1.90 us | no equation | none |

Every row is met. S21, NF and IIP3 have less margin than the tool predicted. The equations hold no
wire resistance, which takes about 0.7 dB of S21 and 0.2 dB of NF, and their IIP3 is up to 2 dB
optimistic at the fast corners (doc/sizer.md, Comparison with ngspice). Against the
capacitance-only figures the tool was within 0.15 dB of S21 at ss_hot (17.37 dB predicted, 17.23 dB
c). At tt the tool predicted NF of 2.24 dB against 2.32 dB measured, and S21 of 18.32 dB against
17.69 dB (18.38 dB c).

At the crossings of the specification's ranges that the locked corners leave out
(doc/crossings.md, `signoff sim` on the same record and extraction) every row that was run is met.
S21 has its least margin of all at the ss_bcs crossing (0.33 dB), and K (1.79 at ff_hot_low) about
the same as at ff_hot.

## Supply and ground

The ports land on the die ground beside their pads, as on-wafer probes do, and the supply and its
return reach the die through stated 1 nH leads. Cdec (8 units of 30 um square, 10.8 pF) decouples
VDD inside the block. `tests/test_supply_cases.py` runs the sp bench at tt on the finger form of the
exported netlist (no wiring capacitance) in three cases (the figures that `pytest -s tests/test_supply_cases.py` printed on this record):

| case | S21 (dB) | S12 (dB) | K min |
|---|---|---|---|
| the record | 17.34 | -34.5 | 3.31 |
| Cdec removed, 1 nH VDD lead | 9.01 | -36.5 | 1.35 |
| ports beyond a shared 0.05 nH ground lead | 16.74 | -30.6 | 2.19 |

The exported netlist has none of the stated wiring that the record is tuned with, so its S21 lies
under the extracted one. Without Cdec the circulating current of the load tank flows through the
VDD lead and back into the interstage, which costs 8.3 dB of gain. A ground return shared by both ports costs S12 its margin
as it grows, so the block is held, through the sp_shared bench, to a shared return of at most
20 pH, and the datasheet must state that condition of use.

## Layout

`make layout` builds the block from source. Magic's IHP generators draw each device as its own
cell with the sizes of the record (`layout/lna_core/devices.tcl`), and `layout/lna_core/place.py`
places and wires them with KLayout into `build/gds/lna_core.gds`. The block is 187.8 um by 231.3 um.

The RF path runs left to right along the bottom edge: Cin, M1, C1 with C2 under Cc, M2, C3, Cm and
Rout. The mirrors sit above M1 and M2 between the capacitors, and Cdec and Cb2 form a band along
the top, away from the RF path. M1 and M2 each have a p-tap guard ring tied to VSS, and VSS is the
only net that taps the substrate. RF nets run on TopMetal2, 3 um wide.

- The gates of M1 and M2 are contacted only on the source side, on a Metal1 strap brought out at
  one end, so no gate metal runs beside the drains.
- Drain vias sit at one end of each finger and source vias at the other, and the source and drain
  buses stop at Metal5. They rise to TopMetal2 only at taps that do not face each other.
- M2 is placed upside down, so its drain bus and D2 lie next to the bottom edge.
- The generator's gate strap is 0.16 um of Metal1. A Metal2 strap runs over its whole length with a
  Via1 every 0.48 um, and the gate stack has full via arrays (4.4 um square for M1), which took the
  gate feed of M1 from about 20 ohm to about 3 ohm after extraction.
- The taps of the source and drain buses are three squares long, and the TopVia2 pads on MIM plates
  are 4.4 um square with four TopVia2, where single TopVia2 cuts put 1.1 ohm into S1, D1, S2 and D2.
  The bottom-plate strips of Cin, Cc and C3 take their pads 4.4 to 8 um long for the same reason.
- In every transistor the contacts cover 80% of each finger, and the drain and source vias the top
  and bottom 45%.

The tanks' currents return from Cdec through VSS to C1, C2 and Cm, so VSS is built for low
resistance. A 10 um rail runs along the bottom edge and an 8 um trunk up the right edge, each a
stack of Metal4, Metal5 and TopMetal1 with full via arrays (the trunk adds TopMetal2 above the RFOUT
line). The Metal5 bottom plates of Cdec and Cb2 are joined row to row and bridged to each other and
to the trunk, and the bottom plates and strips of C1, C2 and Cm run straight down into the rail.
The supply enters the top row of Cdec on 6 um of TopMetal2, and a TopMetal2 spine with a pad on
every unit runs up each column of Cdec. The VSS pin sits on the rail between C1 and C2, where the
tank currents of both stages meet it, because the benches return the ports, Ls, L2 and the ground
lead there. With the first VSS network (2 um of Metal4 and the pin in the corner), the extraction
with wire resistance put 15 to 21 ohm between Cdec and the rest, and S21 fell to 9.8 dB at ss_hot.

On the first-cut record, the first placement had 15.7 fF from D2 to S2 and 6.7 fF from D1 to the M1 gate in the extracted
netlist, which cost 4 dB of S12 and most of the input match. The redrawn devices bring these to
3.6 fF and 1.3 fF. About 30 fF of the 31 fF from RFIN to VSS is the bottom plate of Cin, which
cannot be removed.

| port | layer | edge |
|---|---|---|
| RFIN | TopMetal2 | left |
| S1, D1, S2, D2 | TopMetal2 | bottom |
| RFOUT | TopMetal2 | right |
| VDD | TopMetal2 | top |
| VSS | Metal4 | bottom |

In `signoff run signoff/lna.toml` the kit's DRC decks report no violation, and LVS matches 17
devices and the 8 ports. The extracted netlist holds M1 as 43 single-finger devices of 2 um by
0.13 um and M2 as 28. Finger widths under 0.75 um are refused by devices.tcl, because the
shortened contacts then break the Metal1 area rule. Antenna and density rules are not run. The
extraction holds the wire, via and contact resistance (Magic's nominal values), and no inductance.

### Own layout checks

The kit's DRC deck, as the sign-off runs it, leaves out the latch-up rule LU.b and the wider spaces
beside wide metal, and nothing in it looks for the guard ring of M1. `make check-layout` runs three
KLayout scripts of our own on build/gds/lna_core.gds, and `make test` runs it after `make layout`
and stops on any finding before `signoff run`.

| script | what it measures | on this record |
|---|---|---|
| `guard_ring.py` | M1's N+ active lies in the hole of a closed p+ ring (Activ under pSD, outside NWell) with contacts under Metal1, whose metal reaches the VSS label. An open ring is reported gap by gap. | closed ring, 36 contacts, all under Metal1, on VSS |
| `latchup.py` | LU.b: every point of N+ Activ outside NWell lies within 20 um of a contacted p+ tie. The farthest point is searched to 8 nm cells, and the verdict takes the upper bound. | farthest N+ at 1.42 um (bound 1.43 um), at the middle of M2's channel |
| `wide_space.py` | M1.e and M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR, each by its width, run and space | no violation, and no space under twice its limit beside wide metal on any layer |

The figures are those that `make check-layout` printed. The no_guard_ring fault of the sign-off
erases M1's ring (its p+ Activ, pSD, contacts and their Metal1) in place.py, and the guard-ring
check then reports no guard ring around M1. On that layout LU.b fails too, with M1's N+ 23.0 um
from the nearest tie, but the fault runs the guard-ring check alone.

## First cut by hand

The first record was sized by hand and then tuned against the sp bench. `make size` replaced it
with the tool's sizing, which gives 0.83 dB less S21 at tt and 0.52 dB less at ss_hot after
extraction. The calculation is kept here as a check of the figures that the tool works with.

### Operating point

We split the supply current about 2:1 between the stages, because M1 sets the noise and the input
match while M2 only has to pass the current of M1 into the load tank. The kit probe below was run
with ngspice on 40 single-finger sg13_lv_nmos of 2 um by 0.13 um (the finger form that signoff
simulates) at tt, 27 C, Vds = 1.2 V.

| quantity | M1 (40 x 2 um) | M2 (18 x 2 um) |
|---|---|---|
| Vgs | 0.663 V | 0.695 V |
| Id | 3.70 mA | 2.10 mA |
| gm | 28.2 mS | 14.6 mS |
| Cgg (from `.ac` at 5.4 GHz) | 128 fF | 58 fF |
| Cgd (from `.ac`, drain driven) | 46 fF | not probed |

The gate-drain capacitance is a third of Cgg in this form, so the Miller term is not small. With
M1 loaded by the source of M2 (gain M near gm1/gm2, about 1 to 2) the input sees
Ceff = Cgs + Cgd (1 + M), about 174 fF for M = 1, and omegaT,eff = gm / Ceff = 1.62e11 rad/s.

### Bias

Each mirror is a diode-connected sg13_lv_nmos fed from VDD through an rppd (260 ohm/sq at tt).

- Rref1 = 1 um x 13.34 um, about 3.47 kohm, gives Iref1 = (1.2 - 0.663) / 3.47k = 155 uA.
- M1:M3 is drawn 40:2, so 20:1. M1's drain sits at VDD through L1 while M3's sits at its gate
  voltage, so the copy ratio comes out near 23 and I1 near 3.5 mA.
- Rref2 = 1 um x 19.40 um with M2:M4 at 18:1 gives I2 near 1.8 mA.
- Rb1 (0.5 um x 4.62 um, about 2.4 kohm) and Rb2 (0.5 um x 12.17 um) feed the gates. Rb1 is kept
  small on purpose. With about 10 kohm the input showed |S11| above 1 near 1 to 1.5 GHz, and 2 kohm
  removed that at a cost of about 0.3 dB of NF.

The total is near 5.6 mA at tt. The reference current rises with process, supply and temperature
together, by about 33% at ff_hot, which is the budget that sets the typical current.

### Input match

The pad (50 fF) lies before Lg and moves the source resistance seen from the gate by under 1%, so it
is left out of the hand calculation. The real part of the input is about gm Ls / Ceff, and it must
make up 50 ohm together with the series loss of Lg (omega Lg / Q, 12.9 ohm for 4.17 nH at Q = 11).

- Ls = (50 - 12.9) / omegaT,eff = 0.23 nH by this estimate. The tuned value is 0.45 nH, because the
  Miller gain at 5.4 GHz is larger than 1, the CG input is not purely resistive, and the layout adds
  capacitance at RFIN and at the gate.
- Cin = 3 units of 28.4 um square, 3.63 pF at 1.5 fF/um2, in series with Ceff gives 166 fF.
- Lg + Ls = 1 / (omega0^2 x 166 fF) = 5.23 nH. The tuned Lg + Ls is 4.62 nH.

### Interstage and load

Cc (2 units, 2.4 pF) ties D1 to S2 at RF, so L1 and L2 resonate together with the device, MIM and
spiral capacitances at that node. The node is loaded by gm2 (about 13 mS at 1.8 mA), so its Q is
near 1 and its tuning is loose. About 89% of M1's signal current reaches M2, the rest being lost
in the tank conductance of L1 and L2 (1.5 mS for 3.42 nH and 3.81 nH).

The load tank L3 = 5.69 nH needs 153 fF. C3 and Cm (each about 125 fF) form the tapped match, and
with the pad they present 50 (1 + Cm,eff / C3)^2, about 290 ohm, to the tank. The spiral's own
loss is Q omega L3 = 2.1 kohm in parallel, so 88% of the tank power reaches the port.

### Gain

With the input matched, the loop resistance is 2 Rs, and the transconductance from the source EMF is
Gm = omegaT,eff / (2 omega0 Rs) = 47.8 mS. The current into the load tank is 0.88 Gm vs. The tank sees
254 ohm, and the tapped match takes sqrt(50 / 290) of its voltage to the port, so
vout = 0.88 x 47.8 mS x 254 x 0.417 vs = 4.5 vs and S21 = 2 vout / vs = 9.0, or 19.1 dB.

### Tuning of the first cut

The hand calculation above gave the starting point. The record was then tuned in two steps with a
short script kept outside the repository, which ran the sp bench with noise through ngspice.

1. Before any layout existed, a Nelder-Mead search set the resistor lengths, the MIM areas and the
   five spiral values for fixed finger counts, with M1 and M2 written in single-finger form, at tt,
   ss_hot and ff_hot. Its cost held the supply current near 5.6 mA at tt and under 7.4 mA at ff_hot,
   S21 above 19.3 dB at tt and 17.5 dB at ss_hot, S11 below -15 dB at tt and -12 dB elsewhere, NF
   (referred to 290 K) under 2.2 dB at tt and 2.6 dB at ss_hot, and K above 1.1. Finger counts from
   28 to 48 (M1) and 14 to 30 (M2) were tried, and 40 and 18 gave the lowest cost. Every value was
   then put on the 10 nm grid and every MIM split into equal units of at most 30 um.
2. The first layout lost the input match after extraction (S11 of -7.1 dB at ss_hot), mostly to
   drain-source and drain-gate coupling of M2 and M1. Once the layout had been redrawn for low
   coupling, the five spiral values alone were searched again on the netlist that `signoff extract`
   writes, at all four corners. No size inside the block changed in this step.

The same record with M1 and M2 as single many-finger instances (`signoff sim signoff/lna.toml sp
--schematic`) gives an S11 near -5 dB at tt, because that form has less gate capacitance. The
record is therefore sized for the finger form, which is the form of the extracted netlist.

### Figures of the first cut after extraction

`signoff run signoff/lna.toml` on the first-cut record (extracted netlist, SIGNOFF OPEN with only the nf,
iip3 and startup rows open) gave these figures:

| corner | idd (mA) | S21 (dB) | S11 (dB) | S12 (dB) | S22 (dB) | K min | mu min |
|---|---|---|---|---|---|---|---|
| tt | 5.50 | 19.30 | -14.94 | -34.66 | -12.13 | 2.69 | 1.049 |
| ss_hot | 4.40 | 17.42 | -12.54 | -34.32 | -7.06 | 2.54 | 1.045 |
| ff_cold | 6.71 | 20.44 | -17.86 | -35.66 | -18.49 | 2.87 | 1.054 |
| ff_hot | 7.30 | 19.91 | -14.67 | -34.28 | -19.04 | 2.59 | 1.054 |

The copy ratios printed by the bias bench are 22.7 (M1 to M3, drawn 20) and 17.7 (M2 to M4, drawn
18) at tt. Over 20 mismatch samples at tt, the supply current reached at most 5.74 mA with a
relative spread of 2.4%, and S21 was at least 19.15 dB with a spread of 0.08 dB.

With both ports beyond a shared 20 pH ground return (bench sp_shared), S12 is -32.0 dB at ff_hot
and at most -32.6 dB at the other corners, and K stays above 2.0.

