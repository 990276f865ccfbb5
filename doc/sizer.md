# dhatura-sizer

`dhatura-sizer size lna_core` sizes lna_core by the method of "Analytical Expression Based Design of a
Low-Voltage FD-SOI CMOS Low-Noise Amplifier" (IEICE Trans. Fundamentals, 2007) and writes the
sizing record. `make size` runs it on the specification of signoff/lna.limits.toml, and
`make test` fails unless that run gives the committed record. `dhatura-sizer compare` holds the
equations of a record against ngspice on its idealised netlist, and `make check-sizer` runs the
same comparison as a test.

The paper's device is an FD-SOI transistor with no body effect, and its circuit figures leave out
the output conductance, the gate resistance, the gate feed and the coupling capacitor. On
sg13_lv_nmos at L = 0.13 um gm / gds is near 28 and gmb / gm near 0.12, and these terms moved the
first predictions far from ngspice. The tool therefore keeps the paper's expressions as they are
printed, takes the quantities that they combine from the small-signal network of the block with
those terms kept, and takes its device data from the kit model rather than from Eq. 38. Each
correction is its own function in `lna/equations.py`, marked ours, and reduces to the paper's
expression when its extra term is zero.

## Device data

`dhatura-sizer characterise [--corner NAME ...]` runs ngspice once per corner of the specification,
on one finger of 2 um by 0.13 um in the form of the extracted netlist (one instance a finger, the
inner finger's diffusion, pre_layout=0). Each run loads the corner's section of cornerMOSlv.lib
once and does every sweep in its control script:

- a Vgs sweep at the corner's supply that finds the gate voltage of 87.5 uA a finger, and the
  operating point there (ids, gm, gmb, gds, vth, the capacitances with their overlaps, sid, rg),
- `.noise` at 5.4 GHz, with the drain current read through a zero-volt source,
- operating points at Vgs from 0.40 V to 0.95 V by 0.05 V at the supply (gm, gmb, gds, Cgs, Cgd),
- an Id grid over Vgs from 0.30 V to 1.00 V by 10 mV and Vds from 0.10 V to 1.30 V by 50 mV, at
  a bulk-source voltage of zero and again at -0.30, -0.20, -0.10, -0.05 and +0.05 V.

The runs use reltol = 1e-8. The model has an inner gate node, so each grid point is a Newton
solution, and at the default reltol single points were off by 5e-4 of their current, which the
third derivatives below magnify into nonsense. The result is kept as JSON in the run folder, keyed
by a hash of the deck and of the model files.

The equations take:

| quantity | source |
|---|---|
| drain currents, gm, gds, gmb, and the second and third derivatives of Id in Vgs, Vds and Vbs | a fifth-order spline of the Id grid in Vgs and Vds on each plane of Vbs, and a polynomial through the six planes, at each device's own Vgs, Vds and Vbs |
| Cgs and Cgd with their overlaps, gmb / gm | the operating points over Vgs, interpolated |
| junction capacitances, gate resistance (50 ohm a finger) | the operating point of the table's bias |
| gamma / alpha | Sid / (4 k T gm), with the gate resistance's share taken out |
| rppd and cap_cmim | two lengths of rppd at each width, and the kit's area and perimeter terms of cap_cmim |

A point outside the grid or the table is refused, never extrapolated. The kit's sg13_lv_nmos is the
quasi-static psp103 at rfmode = 0, as in the extracted netlist, so there is no r_nqs. The model's
gate resistance stands in its place, in series with the gate.

Eq. 38 is still fitted, with mu0Cox, Theta, lambda and the threshold free, on overdrives of 0.12 V
to 0.40 V and Vds from 0.55 V. A fit with more than 3% rms error fails. Over this range Theta ends
at its lower bound of zero at every corner, an undecided fit, which both commands print. Eq. 38
and Eq. 48 steer only the finger counts of the design order (the finger count that carries a
current at an overdrive). No predicted figure uses the fit, so none is undecided by it.

| corner | mu0Cox (uA/V2) | Theta (1/V) | lambda (1/V) | Vth (V) | rms error | gm (mS) | gds (uS) | gamma/alpha |
|---|---|---|---|---|---|---|---|---|
| tt | 133.5 | 0.000 | 0.245 | 0.409 | 2.48% | 0.6806 | 24.12 | 0.857 |
| ss_hot | 110.0 | 0.000 | 0.241 | 0.418 | 2.06% | 0.6238 | 24.36 | 0.884 |
| ff_cold | 156.0 | 0.000 | 0.240 | 0.400 | 2.90% | 0.7354 | 22.32 | 0.818 |
| ff_hot | 119.4 | 0.000 | 0.251 | 0.310 | 2.34% | 0.6397 | 24.37 | 0.892 |

These are the figures that `dhatura-sizer characterise` printed; gm and gds are those of one finger
at 87.5 uA.

## Equations

`lna/equations.py` holds the expressions of Sections 3 and 4 and the Appendix as printed: the source
transformation (Eqs. 2 to 4), the Miller factor and alpha_gd (Eqs. 8 and 9), the tank resistance
(Eq. 10), the input impedance and match (Eqs. 11 to 16), the gain (Eq. 20), the NF (Eqs. 21 to 32),
and IIP3 (Eqs. 33 to 47). The corrections:

| correction | what it adds |
|---|---|
| gain from Eq. 24 | the Miller factor in the gain, with Cgs1,eff = gm1 / (omega \|i_d1 / i_g\|) from the input stage |
| input stage | Cgd from gate to drain, gmb, gds and the source branch of Ls, solved as a three-node network; R_in and X_in, the Miller factor and the drain noise's path follow from it |
| common-gate stage | the input admittance (gm2 + gmb2 + gds2) / (1 + gds2 Z_L), its output admittance and the share of its drain noise that reaches the load |
| coupled interstage | D1 and S2 apart, joined by Cc |
| output match | the power that the port receives through C3, with Rout and the pad |
| S11 at the port | the input impedance at the port through the pad, Lg, Cin and the gate feed (Eq. 13 with its pad and losses), where the reflection at the gate plane was 2 dB off |
| spiral loss | the spiral model's own series resistance, in the source transformation, the tanks and as noise |
| pad before Lg, gate feed | the pad before Lg, the wiring, Cin in series and Rb1 at the gate, whose noise enters through the available power ratio |
| noise temperature | every NF term but the source's scaled by T / 290 K |
| IIP3 | each transistor's IM3 current by a Volterra series to third order with the kit's Taylor coefficients in Vgs, Vds and Vbs (the source of M2 moves against its bulk, and M1's source moves over Ls), with the products at 2 f0 and at the tone spacing fed back through its stage, carried to the load and added as phasors (Eqs. 34 and 35) |

Eqs. 5 to 7 have no function in the tool. They fold Cgd into the input through one factor (1 +
alpha_gd M) on Cgs1, Ls and r_nqs, but the Miller current depends on the source voltage that Ls
sets, and on an earlier record this put R_in at 136 ohm where a nodal solve of the same elements
gave 109 ohm. The input stage is therefore solved as a three-node network (gate, source and drain of
M1, with Cgd, gmb, gds, the Ls branch and the interstage at the drain). Its gate voltage for a unit
gate current, with the gate resistance added, is R_in + j X_in, which steps 4 and 5 match to the
source side when they solve for Lg and Ls. The same solve gives Cgs1,eff = gm1 / (omega |i_d1 /
i_g|), which the gain takes, and Eq. 32 takes the ratio Cgs1,eff / Cgs1 in place of (1 + alpha_gd
M).

Eq. 32 itself combines the corrected quantities. Its common factor (omega0 / omegaT1)^2
(1 + alpha_gd M)^2 (R_eq + R_in)^2 (1 + 1 / gm2 R_I)^2 / R_eq is computed as printed, with the
Cgs1,eff, loop and interstage transfer of the network. delta and kappa take the long-channel
values (4/3 and 5) and c = j0.395, which the tool prints. The kit's induced gate noise is smaller
than the long-channel value, and the comparison below shows the difference to be under 0.1 dB.
Eq. 47 with the fit is still computed and printed beside the tool's IIP3, and it is 6 to 8 dB more
pessimistic, because it has no feedback through the stages and rests on lambda alone.

## Design order

`make size` judges every choice at the four corners of the specification against the binding rows
that the equations give (S21, S11, NF, IIP3 and the supply current), with margins no smaller than
the comparison's bounds: 1.5 dB on S21, 3 dB on S11, 0.5 dB on NF, 2 dB on IIP3 and 0.5 mA on the
supply current. The margins are inputs of the tool and are printed. Among the candidates that meet
every row with its margin the one of highest worst-corner S21 is chosen; where none meets, the one
whose worst row lies least far past its margin, measured in units of that margin. S12, K, mu and
start-up have no equation here, and the benches alone judge them.

Each candidate is a whole sizing: fingers from Eq. 38 at its overdrive, L1 = L2 resonating the
interstage node, Lg and Ls from Eqs. 15 and 16 with the extended source transformation, C3 and Cm
for the highest gain at the present L3 (the load moves the input through gds2, so the match is
taken again after it), and Rref1 and Rref2 from the kit's Id surface. The steps follow Section 5:

- Step 1a: I1 + I2 at tt, from 4.80 mA to 5.80 mA by 0.1 mA. The supply current at ff_hot bounds it from
  above, gain and NF at ss_hot from below.
- Step 1b: Current split of that total, I1 from 0.50 to 0.85 of it.
- Step 2: Overdrive of M1, 0.10 V to 0.30 V.
- Step 3: Overdrive of M2, 0.10 V to 0.30 V.
- Steps 4 and 5: Lg and Ls with R_in set to 1.0 down to 0.6 times R_eq, and L1 = L2 resonating the
  interstage node. Section 5 (2) notes that R_in below R_s raises both the gain and the NF, and
  sets it equal only for simplicity. S11 bounds the ratio.
- Step 6a: L3 from 3 nH to 8 nH, with C3 and Cm for the highest gain at each.
- Step 6b: Cm of the tapped match at that L3, C3 resonating the drain of M2.
- Step 6c (ours): C1, C2 and C3 scaled together by 1.00 down to 0.80, with L1, L2 and L3 kept. The
  MIMs move by 10% at the cap corners, and ss_hot (wcs), which sets the worst gain, is also the
  corner whose response lies lowest in frequency. On the idealised netlist of the untrimmed record
  S21 peaked at 5.30 GHz at tt, 5.12 GHz at ss_hot and 5.42 GHz at ff_hot. Trimming the tanks below
  their resonance at tt moves the three corners to straddle 5.4 GHz.
- Step 7: Rref1 and Rref2 that set I1 and I2 at tt.

The order runs twice, the second pass from the first pass's choices, because steps 1a to 3 are
judged with a first guess of the match and the load. Every step prints each candidate's worst
corner for each row and the rows it meets with its margin, and a candidate whose operating point
lies outside the characterised grid is printed as left out with that point. Where no candidate
meets every row, the record names each predicted miss under `[prediction]`, and `make size` prints
them, so that the sign-off measures the record and a missed row reaches signoff/pending with a
measured figure.

On the specification of signoff/lna.limits.toml `make size` chose, in its second pass,
I1 + I2 = 5.60 mA with I1 = 3.64 mA, Vod1 = 0.24 V (43 fingers), Vod2 = 0.22 V (28 fingers),
R_in = 0.7 R_eq, L3 = 6.00 nH, Cm at its least (20 fF) and a trim of 0.90 (C1 61 fF, C2 86 fF,
C3 77 fF on the MIM grid). No candidate of any step met every row with its margin. The trim raised the predicted
worst-corner S21 from 16.60 dB (trim 1.00) to 17.37 dB, both at ss_hot. It predicted:

| corner | idd (mA) | S21 (dB) | S11 (dB) | NF (dB) | IIP3 (dBm) | Eq. 47 (dBm) |
|---|---|---|---|---|---|---|
| tt | 5.74 | 18.32 | -15.93 | 2.24 | -10.64 | -17.51 |
| ss_hot | 4.64 | 17.37 | -15.95 | 2.66 | -9.25 | -15.26 |
| ff_cold | 6.93 | 18.06 | -17.23 | 1.79 | -10.58 | -19.39 |
| ff_hot | 7.58 | 17.61 | -18.93 | 2.57 | -10.44 | -19.61 |

Every limit is predicted met, and S11 (-15.93 dB at tt) with its margin. The margins of S21
(17.37 dB at ss_hot against 17.5 dB), NF (2.66 dB at ss_hot against 2.5 dB), IIP3 (-10.64 dBm at
tt against -10 dBm) and the supply current (7.58 mA at ff_hot against 7.5 mA) are predicted
missed, and the record names these four. The equations hold no wire resistance, and after
extraction with it S21 lies 0.6 to 0.9 dB and NF up to 0.2 dB worse than predicted (doc/lna_core.md). The rows pull against each other across the corners: more
current raises S21 and lowers NF at ss_hot but pushes the supply current at ff_hot past its margin,
and a larger Vod2 or a lower load raises IIP3 at ff_cold and costs S21 at ss_hot. The sign-off
measures every row met after extraction (doc/lna_core.md, with the margins there).

The gate feed Rb1 (2.5 kohm, a stated input) cost 0.25 of the noise factor at tt on an earlier
record's idealised netlist (made noiseless in a probe). A larger Rb1 helps NF, but at 21 um
(10 kohm) K fell below 1 under 0.5 GHz in the sp bench at tt and ff_cold (a probe outside the
repository, on an earlier record), so it stays an input.

## Comparison with ngspice

`dhatura-sizer compare` writes an idealised netlist of the record for each corner and for the stated
spiral Q = 11 and Q = 1e6 (`lna/idealised.py`): the topology of lna_core with the kit's sg13_lv_nmos in
finger form (no m=, no ng), ideal capacitors and resistors of exactly the values that the
equations take (MIM, Rb1, Rb2, Rout, the stated wiring), the stated spiral and pad models, an ideal
supply, and the gates held by ideal sources at the voltages of the record's own mirror references
(Rref and diode, kit devices) from an ngspice operating point. The tool predicts at the same gate
voltages, so the comparison holds the small-signal equations, and the current test below holds the
bias.

- Gain: S21 from `.sp` with 50 ohm ports.
- NF: `.noise` with noiseless 50 ohm terminations (noisy=0), F = 1 + Svin / (4 k 290 K 50 ohm).
  Every other source is at the corner's temperature. ngspice's own noise generators, grouped as the
  tool's NF terms, are held against each term within a factor of 2 where either is a tenth of F - 1.
- IIP3: the two-tone measurement of `two_tone.py`, which the ip3 bench will use too. Tones at 5.40
  and 5.42 GHz from a 50 ohm source, IM3 at 5.38 and 5.44 GHz. The run starts from the operating
  point; an `.ac` run gives the gain from the source to D2, and the upper level puts the two-tone
  envelope at D2 at 0.9 of a quarter of its headroom (V(D2) - 0.3 V), the lower level 5 dB under.
  Each transient takes a fixed step of 1/128 of the upper tone's period, settles for one 50 ns grid
  period and records one, at reltol 1e-6 with the truncation check set aside so that the step stays
  on the grid. A third run repeats the lower level at reltol 1e-5 and one more period of settling.
  At the default reltol of 1e-3 the IIP3 of the extracted netlist moved by 0.5 dB with the
  tolerance, because the lower level's IM3 lies near -80 dBc. The post script refuses the figure for an IM3 slope outside
  3 +/- 0.3, IM3 less than 20 dB above the floor (a linear B-source fed by the same source card in
  the same run), levels whose IIP3 differ by more than 0.5 dB, a check run more than 0.2 dB off, a
  missing tone or a garbled file. It reports the worse side of the lower level.

The bounds are 1.5 dB on gain, 3 dB on S11, 0.5 dB on NF and 2 dB on IIP3. `pytest -s
tests/test_compare.py` on the committed record (the eight cases two at a time, as `make test` runs
them) printed:

| case | S21 tool / ngspice (dB) | S11 tool / ngspice (dB) | NF tool / ngspice (dB) | IIP3 tool / ngspice (dBm) |
|---|---|---|---|---|
| tt, Q 11 | 18.32 / 18.17 | -15.93 / -15.91 | 2.24 / 2.27 | -10.64 / -11.12 |
| tt, Q 1e6 | 25.79 / 25.65 | -8.69 / -8.10 | 1.17 / 1.20 | -20.20 / -20.86 |
| ss_hot, Q 11 | 17.37 / 17.21 | -15.95 / -15.98 | 2.66 / 2.71 | -9.25 / -9.47 |
| ss_hot, Q 1e6 | 24.24 / 24.05 | -8.75 / -8.50 | 1.43 / 1.47 | -17.70 / -18.05 |
| ff_cold, Q 11 | 18.06 / 17.98 | -17.23 / -17.75 | 1.79 / 1.81 | -10.58 / -11.61 |
| ff_cold, Q 1e6 | 24.02 / 24.03 | -16.43 / -14.50 | 0.92 / 0.93 | -18.02 / -19.97 |
| ff_hot, Q 11 | 17.61 / 17.51 | -18.93 / -18.89 | 2.57 / 2.60 | -10.44 / -11.35 |
| ff_hot, Q 1e6 | 23.77 / 23.76 | -12.36 / -11.08 | 1.39 / 1.41 | -18.28 / -19.98 |

Every case meets its bounds, and every NF term lies within its factor of 2. The IIP3 of the tool
is 0.2 to 2.0 dB optimistic, most at the fast corners and with the lossless spirals, where ff_cold
with Q = 1e6 lies 0.05 dB inside the 2 dB bound. The Volterra series takes the body effect of M2,
whose source moves with the signal, but not the nonlinear drain junction capacitance of M2 (design
review M5). On the previous, untrimmed record the same comparison showed 0.1 to 1.1 dB, so the
trims of step 6c, which move the tanks and the swing at D2, widened the gap at the fast corners.
The 2 dB margin on IIP3 in the design order is meant to cover this. After extraction with wire
resistance IIP3 at ff_cold measures -11.56 dBm against -10.58 dBm predicted (doc/lna_core.md).

Before the corrections, the same kind of run on the previous record gave S21 0.95 dB, NF 0.62 dB and
IIP3 6.6 dB off at tt with Q = 11, and NF up to 1.1 dB off at Q = 1e6. The causes were found one by
one with ngspice probes: Rb1 noiseless moved NF from 2.52 to 1.85 dB; the common-gate stage took
10.5 mS into D1 where the tool had 15.7 mS; the Miller treatment of Eqs. 5 to 7 put R_in at 136 ohm
where a nodal solve of the same elements gave 109 ohm; lambda of the fit gave gds 40 to 60% high;
and with M1 made linear the IIP3 stayed at -9.8 dBm while with M2 made linear it rose to +3 to +5
dBm, so M2's drain swing sets the IIP3, where Eq. 47 looks at stage 1.

## Checks

- `tests/test_compare.py` holds the eight cases, each bound just inside and just past in both
  senses, a missing figure, an NF term off by a factor of 2 in both directions, and a noise
  generator with no term. `tests/faults/nf_omega_inverted.patch` inverts omega0 / omegaT1 in the
  common factor of Eq. 32; the [[fault]] nf_omega_inverted runs `make check-sizer` on the patched
  copy, whose NF at tt then reads 33 dB, and expects "NF off by".
- `tests/test_two_tone.py` holds the post script against a cubic B-source of known IIP3 through the
  same source card (4.27 dBm measured against 4.26 dBm in closed form), shows that the power of the
  EMF amplitude into 50 ohm taken as the available power is 6 dB off, and refuses slopes of 2.6 and
  3.4, a floor margin of 19 dB, levels 0.6 dB apart, a check run 0.3 dB off, a missing tone, a
  missing or garbled file and a short window.
- `tests/test_idealised.py` holds the NF method on a 3 dB attenuator at -40, 27 and 85 C against
  1 + (L - 1) T / 290 K within 0.01 dB, every MIM of the record against the kit's cap_cmim at cap
  typ, bcs and wcs within 1%, the common-gate input admittance against an ngspice run of M2 alone
  within 5% (gm2 alone is 10% or more off), and the netlist's finger counts and values.
- `tests/test_equations.py` holds each correction against the paper's expression with its extra
  term at zero, the gain against a nodal solve of Fig. 4 written in the test and against an ngspice
  `.ac` run of the same linear elements, the matched tap at 6.02 dB under the tank power, the
  attenuator at three temperatures, and the Volterra series against the closed form of a degenerated
  device with a cubic law.
- `tests/test_device.py` holds the fit on known parameters, a fit forced to its bound reported as
  undecided, the surface's gm, gds and gmb against the kit's operating point, its first and second
  derivatives in Vbs against finite differences of its own current and slope, a surface with too
  few planes of Vbs refused, and the refusal of points outside the grid and the table.
- `tests/test_design.py` holds the supply current against the bias bench at tt and ff_hot within
  3%, the spec faults' predicted figures, the choices with unequal candidates in both orders and a
  candidate just past each margin, a missing, garbled or wrong-kit limits file (each refused with
  the committed record left as it was), and a specification with NF at most 0.5 dB, whose record
  names the miss while the committed record stays as it was. For step 6c it holds the fall-back
  to the stated trims, trimmed C1 and C2 written to the record on the MIM grid (against the MIM
  formula by hand), and a trimmed record that gains at ss_hot over the same record with C1, C2 and
  C3 back at resonance.
- The trend tests of Section 5 are listed misses. With Rb1 in the circuit NF rises with Vod1
  instead of falling, because Rb1's noise grows as Cgs shrinks; without the feed (Rb1 made 1 m long)
  the paper's trend holds at Q = 1e6 (NF from 0.80 to 0.50 dB and IIP3 from -4.6 to -14.5 dBm over
  Vod1 = 0.12 to 0.32 V, as `pytest -s tests/test_design.py` printed on this record). The Vod2 trend does not hold either way with the first-guess load of the
  sweep.

## The mixer

`dhatura-sizer size mixer_core` sizes the passive mixer by equations of our own, since the method
covers the LNA only, and writes `design/mixer_core.sizing.toml`. `make size` runs it after the LNA.

### Device data

One ngspice run per corner loads the corner's sections of cornerMOSlv.lib and cornerRES.lib once
and holds one finger of 2 um by 0.13 um in the finger form of the extracted netlist. It sweeps Vgs from -0.30 V to 1.60 V by 10 mV and records the triode current
at Vds = 10 mV and the operating point (gds, the intrinsic and overlap capacitances, the junctions)
at Vds = 0, and it probes rppd for its end and length terms. A switch of N fingers has N
times the finger's conductance and capacitances. The runs are cached in build/characterise/mixer
under a key of their deck. Ron at a gate voltage is 10 mV over the triode current there, which
`tests/test_mixer_ron.py` holds within 10% of an ngspice `.op` of the record's switch as the
schematic writes it, at the LO's peak gate voltage and Vds = 0 at four corners (within 1% on the
committed record). `make check-mixer-ron` runs that test alone, and the fault mixer_ron_inverted,
which reverses the triode table in the tool, fails it.

### Equations

- Gate drive. Each gate sees the LO source through its 50 ohm and Clo, loaded by the gate's
  capacitance at the fundamental (the gate capacitance averaged over the swing with weight
  2 sin^2) in parallel with Rg. The gate's amplitude is solved by a fixed-point iteration, and the
  LO load printed by the tool is the capacitance of Clo in series with that gate.
- Conversion gain. Each IF node is a track-and-hold. The nodes RF, X, IFP and IFN form a linear
  network whose conductance matrix varies with the LO (each switch's channel conductance at the
  instant's gate voltage) and whose capacitances are constant (Crf, the switches' capacitances on
  each side averaged over the LO cycle, the junctions and the 0.5 pF loads). For an RF tone, the
  response is a periodic function of the LO times the tone. The tool solves it exactly over one LO
  period in 720 steps, each with its conductances held, and reads the IF tone as its Fourier
  coefficient of order -1. This keeps the memory of the IF capacitors and the overlap of both
  switches near the LO crossings. Each step is solved through the eigenvectors of C^-1/2 G C^-1/2,
  which is symmetric, so that one decomposition a step serves every frequency and every source.
- Noise figure (DSB, referred to 290 K and the source). Each noise source drives the network at
  f_IF + k f_LO for k from -40 to 40, and the power of its IF coefficient of order -k is summed. The
  sources are the RF source's resistor at 290 K and each switch's channel, a current from X into its
  IF node of density 4 k T g(t) at the corner's temperature (the drive scaled by the root of the
  conductance of each instant). The IF load is noiseless. NF is the total over the source's own
  part at k = +1 and -1. On the record's network 20 and 80 harmonics agree within 0.001 dB. With
  hard switches of resistance R and no IF capacitor or Crf the sum converges only as 1/k^2, and
  40 harmonics read 0.04 dB under the closed form (pi^2/8)(1 + R/Rs), which
  `tests/test_mixer_equations.py` holds within 0.1 dB at R = 10 and 50 ohm.
- IIP3. A symmetric channel carries i(p -> q) = F(vg - vq) - F(vg - vp), where F' is gds at
  Vds = 0 from the table, through a quintic spline. About the LO state its second- and third-order
  currents are (g'/2)(vq^2 - vp^2) and (g''/6)(vp^3 - vq^3), with coefficients that vary with the
  gate. The first-order responses to tones at 5.40 and 5.42 GHz give the second-order responses at
  2 f1 and f1 - f2, and these with the cubic term give the current at 2 f1 - f2. Its IF coefficient
  is the IM3 at 80 MHz (and at 140 MHz for the other side). IIP3 is referred to the available
  power of the 50 ohm source, with the fundamental taken as the mean in dB of the 100 and 120 MHz
  tones, as in the two-tone post script, and the worse side is printed. A stepped transient of the
  same currents in the test reads the same IIP3 within 0.1 dB.
- LO leakage. The charge that each gate pumps through its capacitance into X and into its IF node
  drives the same network at DC, and the LO fundamental of the RF node's voltage, which lies
  across the source's resistor, gives the power in it. Two equal switches pump equal and opposite charges into X, so a
  balanced record leaks nothing in the equations and is printed at a floor of -200 dBm. The fault
  lo_switch_half_width is predicted within 0.7 dB of the extracted figure (doc/mixer_core.md).
- Supply current and gate bias. The divider's current and VB from rppd at each corner.

The approximations are that the gates are AC ground for the RF signal, the capacitances at the
nodes are their averages over the LO cycle, and each gate's voltage is a sine. None of the wiring
is held, and on the first record the extracted gain lay 0.55 to 0.57 dB under the prediction
at every corner. The IIP3 takes the channel without body effect and every capacitance as linear.
The kit's switch raises its threshold by about 0.14 V per volt on its source and drain, which in
this expansion would lower the IIP3 by about 1.1 dB. The expansion is about 0 V on X and the IF
nodes, while the LO pumps about 15 mV of DC and 20 mV of ripple onto X and 50 mV peak to peak onto
each IF node. Taking the slopes at that LO state moved the IIP3 by 0.04 dB, and adding the
second- and third-order charges of the gate capacitances moved it by 0.06 to 0.11 dB.

The IIP3 is a small-signal limit, and ngspice's is not level-independent. On the idealised netlist
at tt its worse side fell from 9.8 dBm at -42 dBm per tone to 8.2, 6.4 and 5.2 dBm at -30, -24 and
-16.8 dBm, an IM3 slope near 3.4 throughout, while a transient of the equations' own network with
the whole channel current held 5.6 to 5.8 dBm over the same levels. Runs at reltol 1e-8 and half
the step moved ngspice's figure by 0.02 dB, so the slope is the kit model's and not the solver's.
The equations agree with ngspice near the levels of the ip3 bench (-18.5 to -13.5 dBm at tt), and
under-predict the IIP3 of smaller tones.

### Design order

1. Gate bias. VB over VDD from 0.400 to 0.600 by 0.025, at 20 fingers a switch. The tool takes the
   highest ratio whose least gain over the four corners stays 1 dB over the limit. It chose 0.500.
2. Switch width. 8 to 40 fingers of 2 um. The widest switch that keeps the same margin is taken
   first (20 fingers).
   - 2b. Then the width again, and 2c. the ratio again, each the candidate with the greatest least
     margin of nf_dsb and iip3 over the four corners, among those whose gain keeps its margin.
     A wider switch loads the LO and narrows the gate's swing, which costs both NF and IIP3, and a
     higher bias widens the overlap at the fast corners, which costs NF at ff_hot and buys IIP3.
     The noise sums of this search stop at 16 harmonics. It chose 14 fingers (least margin
     0.66 dB, NF at ff_hot) and then the ratio 0.475 (0.93 dB, IIP3 at tt).
3. Coupling capacitors and bias resistors. Crf the fewest 25.5 um MIM units, in an even count so
   that the layout mirrors its halves, that cost at most 0.25 dB against an infinite capacitor
   (4 units, 0.14 dB). With three units the layout left the two sides unequal and the extracted
   leak at tt rose from -118 to -68 dBm. Clo the smallest square that gives the gate 95% of its
   amplitude behind an infinite capacitor (23 um). Rg at least 10 times the gate's reactance at
   5.3 GHz at the corner where rppd is lowest (17.5 um, 8.07 kohm). Cbias with at most 1% of Rg as
   its reactance (17 um).
4. Divider. Rtop and Rbot for the chosen ratio at tt, long enough that the worst corner draws at
   most half the idd limit (14.39 um and 13 um, 0.099 mA at the worst corner).

The tool prints each step with its candidates, the predictions at four corners with their margins,
and the predicted lo_leak of the fault lo_switch_half_width (M1 at 7 fingers) with its catch margin
(5.5 to 5.9 dB). A predicted miss of any binding row is named in the record. On the committed record:

| corner | gain (dB) | NF DSB (dB) | margin (dB) | IIP3 (dBm) | margin (dB) |
|---|---|---|---|---|---|
| tt | 5.52 | 3.60 | 2.40 | 5.88 | 0.88 |
| ss_hot | 5.68 | 4.11 | 1.89 | 6.02 | 1.02 |
| ff_cold | 5.11 | 3.20 | 2.80 | 5.99 | 0.99 |
| ff_hot | 4.18 | 5.07 | 0.93 | 7.49 | 2.49 |

The first record (20 fingers, ratio 0.500) came from steps 1, 2, 3 and 4 alone. Its extraction
measured NF 5.90 dB at ff_hot, 0.10 dB inside the limit with the wiring's own noise left out, and
the tool's NF and IIP3 then showed that a narrower switch at a lower bias raised both margins.

`tests/test_mixer_design.py` holds the equations against hand figures (a memoryless switch pair
without IF capacitors at 4 / pi of its divider, the sampling gain above it, the leakage of one gate
capacitance into the source, a balanced pair that leaks nothing, the gate amplitude of a linear
gate), the choices with unequal candidates in both orders and a candidate just past each margin, a
missing row of the limits file, a garbled table, an unknown corner and the made-up kit nokit, and
the committed record against a fresh run of the tool.

### Comparison with ngspice

`src/dhatura_sizer/mixer/idealised.py` writes a mixer_core of the record for each corner with the
kit's sg13_lv_nmos switches one instance a finger (2 um, as the extraction holds them), ideal
capacitors for Crf, Clo1 and Clo2 and ideal resistors for Rg1 and Rg2 at the values the equations
take at that corner, and VB from an ideal source at the tool's VB. It has the block's ports, so
the benches run on it unchanged. `tests/test_mixer_compare.py` holds the equations against them at
four corners: conversion gain from the conversion bench and its post script, NF from the noise
bench's harmonic transfer, and IIP3 from the mixer grid of the two-tone bench. The bounds are 1 dB
on gain, 1 dB on NF and 3 dB on IIP3, and a figure that ngspice does not give is a miss.

| corner | gain, tool (dB) | gain, ngspice (dB) | NF, tool (dB) | NF, ngspice (dB) | IIP3, tool (dBm) | IIP3, ngspice (dBm) |
|---|---|---|---|---|---|---|
| tt | 5.52 | 5.45 | 3.60 | 3.71 | 5.88 | 5.24 |
| ss_hot | 5.68 | 5.62 | 4.11 | 4.20 | 6.02 | 5.12 |
| ff_cold | 5.11 | 5.02 | 3.20 | 3.35 | 5.99 | 5.48 |
| ff_hot | 4.18 | 4.09 | 5.07 | 5.23 | 7.49 | 6.72 |

The figures are from `python3 -m pytest -s tests/test_mixer_compare.py` on 789a123, which passed
(20 tests) in 3 min 12 s on two cores (`taskset -c 4,5`, two workers of one thread). The IIP3
agrees at the two-tone bench's levels only, as described under the equations. At tt on the first
record the equations lay 4.2 dB under ngspice's figure at -42 dBm per tone, past the 3 dB bound, so
a bench at a much lower level would make this comparison fail.
