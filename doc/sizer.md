# dhatura-sizer: device characterisation

The sizer starts from sg13_lv_nmos as the extracted netlist of lna_core holds it. `signoff extract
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
lambda and the threshold all free. The fit uses overdrives of 0.12 V to 0.30 V above the model's
threshold at the table's bias and Vds from 0.55 V, with at least 0.1 V of saturation margin. This
range holds M1 and M2 near 0.2 V of overdrive and the mirror diodes at Vds = Vgs. A fit with more
than 3% rms error fails. gm follows from Eq. 48.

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
| tt | 122.1 | 0.000 | 0.266 | 0.402 | 2.06% | 0.6560 | 1.462 | 0.915 | 0.6806 | 24.12 | 0.857 |
| ss_hot | 103.6 | 0.000 | 0.264 | 0.414 | 1.84% | 0.6923 | 1.427 | 0.906 | 0.6238 | 24.36 | 0.884 |
| ff_cold | 140.4 | 0.000 | 0.260 | 0.392 | 2.21% | 0.6287 | 1.527 | 0.925 | 0.7354 | 22.32 | 0.818 |
| ff_hot | 109.4 | 0.000 | 0.271 | 0.302 | 1.95% | 0.5668 | 1.454 | 0.912 | 0.6397 | 24.37 | 0.892 |

The capacitances, gm and gds are those of one finger at 87.5 uA with the drain at the corner's
supply, and Cgs and Cgd include the overlaps.

## Checks

- The fit recovers known parameters within 1% from Eq. 38 data, and a residual 1% past its
  limit fails (`tests/test_device.py`).
- The mirror copy of M1 (40 fingers copied from 2 at 155 uA, drain at the supply) is predicted by
  Eq. 38 at 3.752 mA against 3.710 mA in ngspice at tt, and 3.967 mA against 3.936 mA at ff_hot.
- 40 times the tool's Cgs + Cgd of a finger is 95.1 fF at tt. An `.ac` run on the 40 fingers of M1
  taken from a fresh `signoff extract` gives 96.9 fF. 40 single-finger instances with the kit's
  pre-layout estimate give 127.5 fF and are told apart. One 40-finger instance gives 96.4 fF and is
  not, so that case stands as a listed miss.
