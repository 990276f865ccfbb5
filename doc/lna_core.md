# lna_core: first cut

This note gives the hand calculation behind the first sizing record of `lna_core`, how the record
was then tuned, and the figures of the runs that hold it. The sizer replaces the record in later
work, and nothing else changes then.

## Operating point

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

## Bias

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

## Input match

The pad (50 fF) lies before Lg and moves the source resistance seen from the gate by under 1%, so it
is left out of the hand calculation. The real part of the input is about gm Ls / Ceff, and it must
make up 50 ohm together with the series loss of Lg (omega Lg / Q, 13.7 ohm for 4.45 nH at Q = 11).

- Ls = (50 - 13.7) / omegaT,eff = 0.22 nH by this estimate. The tuned value is 0.41 nH, because the
  Miller gain at 5.4 GHz is larger than 1 and the CG input is not purely resistive.
- Cin = 3 units of 28.4 um square, 3.63 pF at 1.5 fF/um2, in series with Ceff gives 166 fF.
- Lg + Ls = 1 / (omega0^2 x 166 fF) = 5.23 nH. The tuned Lg + Ls is 4.86 nH.

## Interstage and load

Cc (2 units, 2.4 pF) ties D1 to S2 at RF, so L1 and L2 resonate together with the device, MIM and
spiral capacitances at that node. The node is loaded by gm2 (about 13 mS at 1.8 mA), so its Q is
near 1 and its tuning is loose. About 88% of M1's signal current reaches M2, the rest being lost
in the tank conductance of L1 and L2 (1.7 mS).

The load tank L3 = 5.71 nH needs 152 fF. C3 and Cm (each about 125 fF) form the tapped match, and
with the pad they present 50 (1 + Cm,eff / C3)^2, about 290 ohm, to the tank. The spiral's own
loss is Q omega L3 = 2.1 kohm in parallel, so 88% of the tank power reaches the port.

## Gain

With the input matched, the loop resistance is 2 Rs, and the transconductance from the source EMF is
Gm = omegaT,eff / (2 omega0 Rs) = 47.8 mS. The current into the load tank is 0.88 Gm vs. The tank sees
254 ohm, and the tapped match takes sqrt(50 / 290) of its voltage to the port, so
vout = 0.88 x 47.8 mS x 254 x 0.417 vs = 4.5 vs and S21 = 2 vout / vs = 9.0, or 19.1 dB.

## Tuning of the record

The hand calculation above gave the starting point. The record was then tuned with a short script
kept outside the repository: a Nelder-Mead search over the resistor lengths, the MIM areas and the
five spiral values, for fixed finger counts, with M1 and M2 written in single-finger form, and with
the sp bench run at tt, ss_hot and ff_hot for every point. Its cost held the supply current near
5.6 mA at tt and under 7.4 mA at ff_hot, S21 above 19.3 dB at tt and 17.5 dB at ss_hot, S11 below
-15 dB at tt and -12 dB at the other corners, NF (referred to 290 K) under 2.2 dB at tt and 2.6 dB at
ss_hot, and K above 1.1 at all three. Several finger counts were tried (M1 28 to 48, M2 14 to 30),
and 40 and 18 gave the lowest cost. Every value was then put on the 10 nm grid and every MIM split
into equal units of at most 30 um, and the record was run again at the four corners.

That run, on the single-finger form of the schematic, gave these figures:

| corner | idd (mA) | S21 (dB) | S11 (dB) | S12 (dB) | S22 (dB) | NF at 290 K (dB) | K min |
|---|---|---|---|---|---|---|---|
| tt | 5.54 | 19.28 | -15.8 | -33.8 | -11.9 | 2.19 | 2.24 |
| ss_hot | 4.43 | 17.52 | -12.2 | -33.5 | -6.7 | 2.62 | 2.28 |
| ff_cold | 6.77 | 20.23 | -21.2 | -34.9 | -19.2 | 1.74 | 1.87 |
| ff_hot | 7.36 | 19.79 | -16.3 | -33.4 | -19.1 | 2.51 | 2.06 |

The same record with M1 and M2 as single many-finger instances (`signoff sim signoff/lna.toml sp
--schematic`) gives S11 of -5.4 dB at tt, because that form has less gate capacitance. The record is
therefore sized for the finger form, which is the form of the extracted netlist.

## Supply and ground

The ports land on the die ground beside their pads, as on-wafer probes do, and the supply and its
return reach the die through stated 1 nH leads. Cdec (8 units of 30 um square, 10.8 pF) decouples
VDD inside the block. `tests/test_supply_cases.py` runs the sp bench at tt on the finger form of the
exported netlist in three cases:

| case | S21 (dB) | S12 (dB) | K min |
|---|---|---|---|
| the record | 19.28 | -33.8 | 2.24 |
| Cdec removed, 1 nH VDD lead | 11.24 | -31.5 | 0.36 |
| ports beyond a shared 0.05 nH ground lead | 18.46 | -29.2 | 1.14 |

Without Cdec the circulating current of the load tank flows through the VDD lead and back into the
interstage, which costs 8 dB of gain and makes the block potentially unstable. A ground lead shared
by both ports costs S12 its margin even at 0.05 nH, so the ground return of the ports is a
condition of use that the datasheet must state.
