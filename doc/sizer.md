# dhatura-sizer

`dhatura-sizer size` sizes lna_core by the method of "Analytical Expression Based Design of a
Low-Voltage FD-SOI CMOS Low-Noise Amplifier" (IEICE Trans. Fundamentals, 2007) and writes the
sizing record. `make size` runs it on the specification of signoff/lna.limits.toml, and
`make test` fails unless that run gives the committed record. The tool starts from sg13_lv_nmos as
the extracted netlist of lna_core holds it. `signoff extract
signoff/lna.toml lna_core` writes M1 and M2 as one instance per finger, 2 um by 0.13 um with no ng,
the finger's own diffusion (0.38p and 2.38u on inner fingers) and pre_layout=0, so the tool
characterises exactly one such finger and scales by the finger count.

## Runs

`dhatura-sizer characterise [--corner NAME ...]` runs ngspice once per corner of the specification
(tt, ss_hot, ff_cold and ff_hot, read from signoff/lna.limits.toml). Each run loads the corner's
section of cornerMOSlv.lib once and does every sweep in its control script:

- a Vgs sweep at the corner's supply that finds the gate voltage of the table's bias (87.5 uA a
  finger, the current of M1 in the first cut),
- the operating point there, from the model's own figures (ids, gm, gds, vth, the intrinsic and
  overlap capacitances, sid and rg),
- `.noise` at 5.4 GHz, with the drain current read through a zero-volt source and a unit
  transresistance,
- an Id grid over Vgs from 0.30 V to 1.00 V and Vds from 0.10 V to 1.30 V (71 by 25 points).

Each corner runs in its own folder under build/characterise with one ngspice thread, the
kit's OSDI models and a fixed seed. The result is kept there as JSON, keyed by a hash of the deck
and of the model files, so a second call starts no simulator.

## Drain-current fit

Eq. 38 of "Analytical Expression Based Design of a Low-Voltage FD-SOI CMOS Low-Noise Amplifier"
(Section 4.3) is fitted by least squares on the relative error of the current, with mu0Cox, Theta,
lambda and the threshold all free. The fit uses overdrives of 0.12 V to 0.40 V above the model's
threshold at the table's bias and Vds from 0.55 V, with at least 0.1 V of saturation margin. This
range holds M1 and M2 from tt to ff_hot and the mirror diodes at Vds = Vgs. A fit with more than
3% rms error fails. gm follows from Eq. 48.

Over this range Theta comes out at its lower bound of zero at every corner, and the fitted
threshold lies about 0.05 V under the model's. The curvature of moderate inversion outweighs the
mobility reduction here, so Eq. 38 becomes a square law with channel-length modulation. Note that
the IIP3 terms of Eqs. 45 to 47 then rest on lambda alone, which the equations work must weigh.

## Noise factor

gamma/alpha is Sid / (4 k T gm) with Sid from `.noise`. The model's gate resistance (about 50 ohm a
finger) adds 4 k T rg gm^2 to the drain noise, about 4% at this bias, and that term is taken out
because it is not channel noise. What remains agrees with the model's own sid within 0.5% at tt.

## Results

`dhatura-sizer characterise` on the first-cut record printed:

| corner | mu0Cox (uA/V2) | Theta (1/V) | lambda (1/V) | Vth (V) | rms error | Vgs (V) | Cgs (fF) | Cgd (fF) | gm (mS) | gds (uS) | gamma/alpha |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 133.3 | 0.000 | 0.245 | 0.409 | 2.47% | 0.6560 | 1.462 | 0.915 | 0.6806 | 24.12 | 0.857 |
| ss_hot | 109.9 | 0.000 | 0.241 | 0.418 | 2.06% | 0.6923 | 1.427 | 0.906 | 0.6238 | 24.36 | 0.884 |
| ff_cold | 155.9 | 0.000 | 0.240 | 0.400 | 2.89% | 0.6287 | 1.527 | 0.925 | 0.7354 | 22.32 | 0.818 |
| ff_hot | 119.3 | 0.000 | 0.251 | 0.309 | 2.33% | 0.5668 | 1.454 | 0.912 | 0.6397 | 24.37 | 0.892 |

The capacitances, gm and gds are those of one finger at 87.5 uA with the drain at the corner's
supply, and Cgs and Cgd include the overlaps.

## Equations

`equations.py` holds the expressions of Sections 3 and 4 and the Appendix, each a function named
for what it computes: the source transformation (Eqs. 2 to 4), the Miller factor and effective
input (Eqs. 5 to 9), the tank resistance (Eq. 10), the input impedance and match (Eqs. 11 to 16),
the gain (Eq. 20), the noise figure with drain noise, induced gate noise and their correlation
(Eqs. 21 to 32, Appendix), and IIP3 (Eqs. 33 to 47). delta and kappa take the long-channel values
(4/3 and 5) and c = j0.395, because the model's induced gate noise is not extracted, and the tool
prints which it used. gamma is gamma/alpha from the characterisation times alpha = gm / gd0, and
r_nqs is 1 / (5 gd0).

Our own corrections are separate functions. Each reduces to the paper's expression when its extra
term is zero:

| correction | what it adds |
|---|---|
| gain from Eq. 24 | the Miller factor in the gain, gds1 in R_I, the reactance left in the input loop and a complex interstage admittance |
| whole Miller capacitance | Cgs + (1 + M) Cgd, where Eq. 5 counts M Cgd |
| output match | the share of the tank power that a tapped match delivers (1/4 at the matched tap), with the susceptance left at the drain of M2 |
| spiral loss | the series loss of Lg and Ls in the source transformation, in R_in and as its own NF term |
| pad before Lg | the pad before the on-chip Lg, the wiring at RFIN, Cin in series and the wiring at the gate |
| noise temperature | every NF term but the source's scaled by T / 290 K |
| Eq. 39 series | A_IIP3^2 from the Taylor coefficients of Eq. 39, whose last factor carries c'^2 c4 where Eq. 47 as printed has c' c4 |

## Design order

The steps of Section 5 run in order at tt and print the figures they chose from.

1. Current split. I1 + I2 = 5.30 mA (near 5.6 mA of supply with the references) is split for the
   highest gain at finite gm2, with Vod1 = Vod2 = 0.20 V.
2. Overdrive of M1. The lowest Vod1 whose NF meets 2.3 dB at tt and whose gain with a first-guess
   load meets 19.5 dB, for linearity. Where none meets both, the one of highest gain within the NF
   target. The finger count follows from Eq. 38.
3. Overdrive of M2. The highest Vod2 that meets the same targets, with the same fallback.
4. Lg and Ls from Eqs. 15 and 16 with the extended source transformation.
5. L1 = L2 resonate the interstage node with device, MIM, spiral and stated wiring capacitance.
6. Ours: L3 and the tapped match. For each L3, C3 resonates the drain of M2 for a range of Cm, and
   the smallest L3 whose gain reaches 19 dB is kept, else the one of highest gain.
7. Rref1 and Rref2 set I1 and I2 through the mirrors, with the DC drop of the spirals.

Every size then snaps to the record's grids: whole fingers, 10 nm of resistor length and MIM side,
10 pH of spiral, and MIM units of at most 30 um.

On the specification of signoff/lna.limits.toml, `make size` chose I1 = 3.71 mA and I2 = 1.59 mA,
Vod1 = 0.28 V and Vod2 = 0.24 V (no point met both targets, so the fallback chose), and L3 =
6.25 nH (19 dB was not reached, so the highest gain was kept). It predicted:

| corner | idd (mA) | S21 (dB) | S11 (dB) | NF (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | 5.64 | 19.20 | -47.2 | 1.90 | -16.4 |
| ss_hot | 4.45 | 17.66 | -20.4 | 2.31 | -14.7 |
| ff_cold | 6.98 | 19.36 | -21.3 | 1.48 | -17.6 |
| ff_hot | 7.54 | 18.93 | -23.9 | 2.17 | -17.7 |

doc/lna_core.md gives the figures of the same record after extraction. The predicted IIP3 lies under
the specification's -12 dBm at every corner. It rests on lambda alone (Theta fits at zero), and no
two-tone bench has measured it yet, so it is not trusted either way.

It also predicts the spec faults. M1 at half its fingers with the reference left alone gives S21
of 17.1 dB at tt and 14.9 dB at ss_hot, and NF of 2.90 dB at tt. The copy ratio of M1 raised by
half (M3 alone made 1.5 times narrower) gives 9.11 mA at ff_hot, where the
sign-off run of that fault measured 9.03 mA.

## Checks

- The fit recovers known parameters within 1% from Eq. 38 data, and a residual 1% past its
  limit fails (`tests/test_device.py`).
- The mirror copy of M1 (33 fingers copied from 2 at 155 uA, drain at the supply) is predicted by
  Eq. 38 at 3.035 mA against 3.061 mA in ngspice at tt, and 3.198 mA against 3.247 mA at ff_hot.
- The supply current of the record at ff_hot is predicted at 7.44 mA against 7.30 mA from the
  bias bench on the finger form of the netlist (`tests/test_design.py`), within 3%.
- 33 times the tool's Cgs + Cgd of a finger is 78.4 fF at tt. An `.ac` run on the 33 fingers of M1
  taken from a fresh `signoff extract` gives 79.9 fF. 33 single-finger instances with the kit's
  pre-layout estimate give 105.2 fF and are told apart. One 33-finger instance gives 79.7 fF and is
  not, so that case stands as a listed miss.
- `tests/test_equations.py` holds the hand calculations. The gain of a matched input stage is
  within 0.3 dB of a nodal solve of Fig. 4, where Eq. 20 as printed is 6.7 dB high. The matched tap
  is 6.02 dB under the tank power. With no pad and no loss the extended source transformation is
  Eqs. 2 to 4, and with the pad it equals a nodal solve. A 3 dB attenuator reads 2.56, 3.09 and
  3.49 dB at -40, 27 and 85 C. The series of Eq. 39 gives the corrected IIP3 exactly.
- `tests/test_design.py` sweeps the overdrives. With lossless spirals NF falls and IIP3 worsens as
  Vod1 rises from 0.12 V to 0.32 V, and the reverse holds for Vod2. At Q = 11 the Vod1 trend holds
  from 0.12 V to 0.24 V, beyond which the loss of a larger Lg raises NF. The Vod2 trend at Q = 11
  is a listed miss, because NF falls by 0.008 dB from 0.16 V to 0.22 V before it rises.
- The predicted NF of the half-width fault (2.90 dB at tt) stays under 3.0 dB, a listed miss. The
  sign-off fault m1_half_width_gain is caught by s21 (14.6 dB at ss_hot) all the same.
- A garbled or incomplete specification, the kit name nokit, a corner outside the specification
  and a missing ngspice each stop `dhatura-sizer size` with a message and leave the record as it was.
