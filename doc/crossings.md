# Crossings of the specification's ranges

The locked corners pair slow devices with heat and the low supply, and fast devices with the high
supply and both temperatures, with the passives moving the same way. The specification allows
1.14 V to 1.26 V and -40 C to 85 C, so we also ran the benches at the crossings that the locked
corners leave out. `signoff/crossings.toml` adds them as corners beside the locked ones:

| crossing | process | supply (V) | temperature (C) | res and cap |
|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs |
| ff_hot_low | ff | 1.14 | 85 | bcs |
| ss_bcs | ss | 1.14 | 85 | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs |

The slow-cold crossing has the least reference current at the low supply, the fast-hot crossing on
the low supply has the least headroom at M2 with a fast reference, and the passive crossings detune
the tanks against the devices. The figures below are of the extracted netlist (with wire
resistance) of the committed record, made by

    signoff sim signoff/crossings.toml sp --corner CROSSING
    signoff sim signoff/crossings.toml bias --corner CROSSING
    signoff sim signoff/crossings.toml noise --corner CROSSING --samples 0
    signoff sim signoff/crossings.toml ip3 --corner ff_hot_low --samples 0

| crossing | idd (mA) | S21 (dB) | S11 (dB) | S12 (dB) | K min | mu min | NF (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 4.07 | 17.22 | -14.02 | -33.77 | 3.13 | 1.044 | 1.92 | not run |
| ff_hot_low | 6.29 | 16.63 | -15.91 | -33.70 | 2.79 | 1.053 | not run | -11.23 |
| ss_bcs | 5.18 | 16.33 | -15.97 | -33.33 | 2.84 | 1.053 | 2.76 | not run |
| ff_wcs | 5.91 | 18.26 | -13.84 | -34.63 | 3.09 | 1.044 | 1.83 | not run |

Every crossing meets every row that was run, so no crossing is added to the project's corners. The
least margins at the crossings are S21 at ss_bcs (0.33 dB, against 0.52 dB at ss_hot, the least of
the locked corners), IIP3 at ff_hot_low (0.77 dB, against 0.47 dB at ff_cold), S11 at ff_wcs
(3.84 dB) and K at ff_hot_low (1.79, against 1.80 at ff_hot). The passive crossing ss_bcs moves the
tanks up in frequency, away from the trims of step 6c, which favour the wcs side (doc/sizer.md).
`signoff sim` also ran 20 mismatch samples of sp and bias at each crossing. S21 stayed at or above
16.17 dB (ss_bcs) and the supply current at or below 6.52 mA over them. The bias bench's copy
ratios lie between 23.1 and 23.8 for M1 (drawn 21.5) and between 25.1 and 25.5 for M2 (drawn 28)
over the crossings. The four crossings took 14 min 45 s on a machine that shared its cores with a
sign-off run.

On the previous record, untrimmed and signed off on capacitance-only extraction, the same study gave
S21 of at least 17.37 dB over the samples, and IIP3 at ff_hot_low of -11.59 dBm.
