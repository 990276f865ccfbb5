# lna_core

`lna_core` is sized by the tool (`make size`, doc/sizer.md), which writes
`design/lna_core.sizing.toml`. The schematic, the layout and the testbenches follow that record
without edits elsewhere. This note gives the sizes and the figures after extraction, the supply and
ground conditions, the layout, and the hand calculation of the first cut that the tool replaced.

## Sizes

| device | size |
|---|---|
| M1 | 41 fingers of 2 um by 0.13 um, guard ring |
| M2 | 32 fingers of 2 um by 0.13 um |
| M3, M4 | 2 and 1 fingers of 2 um, diodes of the mirrors |
| Rref1, Rref2 | rppd 1 um by 14.13 um and by 35.58 um |
| Rb1, Rb2, Rout | rppd 0.5 um by 4.62, 12.17 and 3.85 um |
| Cin, Cc, Cb2, Cdec | 3, 2, 8 and 8 MIM units of 28.4 to 30 um square |
| C1, C2, C3, Cm | 69, 96, 82 and 21 fF of MIM |
| Lg, Ls, L1, L2, L3 | 4.61, 0.64, 4.93, 4.93 and 6.00 nH, stated spirals of Q = 11 |

Rb1, Rb2, Rout, Cin, Cc, Cb2, Cdec, C1 and C2 are stated inputs of the tool, kept from the first
cut. The rest come from the design order, which chose R_in at 0.7 of R_eq (S11 of about -13 dB)
for gain and NF, as Section 5 (2) of the method allows.

## Figures after extraction

`signoff run signoff/lna.toml` on this record ended in SIGNOFF OPEN, with only the nf, iip3 and
startup rows open because their benches are not built yet. It gave:

| corner | idd (mA) | S21 (dB) | S11 (dB) | S12 (dB) | K min | mu min |
|---|---|---|---|---|---|---|
| tt | 5.41 | 18.24 | -14.62 | -34.28 | 3.06 | 1.049 |
| ss_hot | 4.38 | 16.66 | -14.84 | -33.91 | 3.08 | 1.044 |
| ff_cold | 6.52 | 18.72 | -17.82 | -35.83 | 3.11 | 1.054 |
| ff_hot | 7.15 | 18.19 | -17.27 | -34.47 | 2.87 | 1.054 |

Over 20 mismatch samples at tt the supply current reached at most 5.70 mA with a relative spread
of 2.6%, and S21 was at least 18.11 dB with a spread of 0.07 dB. With both ports beyond a shared
20 pH ground return (bench sp_shared), S12 is at most -32.7 dB and K at least 2.55.

The margin of S21 is thin: 0.66 dB at ss_hot, against 0.91 dB on the previous record. The previous
record was chosen by equations that put its NF near 1.9 dB at tt; the corrected equations put it at
2.5 dB at tt and 2.9 dB at ss_hot, and the design order now trades a little gain for NF and IIP3
at the worst corners (doc/sizer.md, Design order).

The tool predicted these figures (`make size`), beside the signed-off ones:

| figure | corner | predicted | signed off |
|---|---|---|---|
| S21 | tt | 18.09 dB | 18.24 dB |
| S21 | ss_hot | 16.41 dB | 16.66 dB |
| S11 | tt | -13.01 dB | -14.62 dB |
| idd | ff_hot | 7.25 mA | 7.15 mA |

## Supply and ground

The ports land on the die ground beside their pads, as on-wafer probes do, and the supply and its
return reach the die through stated 1 nH leads. Cdec (8 units of 30 um square, 10.8 pF) decouples
VDD inside the block. `tests/test_supply_cases.py` runs the sp bench at tt on the finger form of the
exported netlist (no wiring capacitance) in three cases:

| case | S21 (dB) | S12 (dB) | K min |
|---|---|---|---|
| the record | 16.66 | -34.9 | 3.42 |
| Cdec removed, 1 nH VDD lead | 7.86 | -37.5 | 1.34 |
| ports beyond a shared 0.05 nH ground lead | 15.80 | -31.9 | 2.27 |

The exported netlist has none of the stated wiring that the record is tuned with, so its S21 lies
under the extracted one. Without Cdec the circulating current of the load tank flows through the
VDD lead and back into the interstage, which costs 9 dB of gain. A ground return shared by both ports costs S12 its margin
as it grows, so the block is held, through the sp_shared bench, to a shared return of at most
20 pH, and the datasheet must state that condition of use.

## Layout

`make layout` builds the block from source. Magic's IHP generators draw each device as its own
cell with the sizes of the record (`layout/lna_core/devices.tcl`), and `layout/lna_core/place.py`
places and wires them with KLayout into `build/gds/lna_core.gds`. The block is 183.8 um by 223.8 um.

The RF path runs left to right along the bottom edge: Cin, M1, C1 with C2 under Cc, M2, C3, Cm and
Rout. The mirrors sit above M1 and M2 between the capacitors, and Cdec and Cb2 form a band along
the top, away from the RF path. M1 and M2 each have a p-tap guard ring tied to VSS, and VSS is the
only net that taps the substrate. RF nets run on TopMetal2, 3 um wide.

- The gates of M1 and M2 are contacted only on the source side, on a Metal1 strap brought out at
  one end, so no gate metal runs beside the drains.
- Drain vias sit at one end of each finger and source vias at the other, and the source and drain
  buses stop at Metal5. They rise to TopMetal2 only at taps that do not face each other.
- M2 is placed upside down, so its drain bus and D2 lie next to the bottom edge.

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
devices and the 8 ports. The extracted netlist holds M1 as 41 single-finger devices of 2 um by
0.13 um and M2 as 32. Finger widths under 0.75 um are refused by devices.tcl, because the
shortened contacts then break the Metal1 area rule. Antenna and density rules are not run, and
wire resistance is not extracted, so the series resistance of the shortened source and drain
contacts is not in the figures above.

## First cut by hand

The first record was sized by hand and then tuned against the sp bench. `make size` replaced it
with the tool's sizing, which gives 0.7 dB less S21 at tt and 0.5 dB less at ss_hot after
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

