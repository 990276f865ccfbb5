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
the tanks against the devices. The figures below are of the extracted netlist of the committed
record, made by

    signoff sim signoff/crossings.toml sp --corner CROSSING
    signoff sim signoff/crossings.toml bias --corner CROSSING
    signoff sim signoff/crossings.toml noise --corner CROSSING --samples 0
    signoff sim signoff/crossings.toml ip3 --corner ff_hot_low --samples 0

| crossing | idd (mA) | S21 (dB) | S11 (dB) | S12 (dB) | K min | mu min | NF (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 4.14 | 17.56 | -15.51 | -35.44 | 3.44 | 1.045 | 1.78 | not run |
| ff_hot_low | 6.42 | 17.92 | -16.80 | -33.80 | 2.85 | 1.054 | not run | -11.59 |
| ss_bcs | 5.28 | 17.60 | -17.96 | -33.62 | 2.96 | 1.054 | 2.58 | not run |
| ff_wcs | 6.03 | 18.66 | -13.81 | -35.99 | 3.31 | 1.045 | 1.69 | not run |

Every crossing meets every row that was run, so no crossing is added to the project's corners. The
least margins at the crossings are IIP3 at ff_hot_low (0.41 dB) and S11 at ff_wcs (3.81 dB). The
IIP3 margin lies inside that of the locked corners (0.11 dB at ff_cold); S11, S12 (3.62 dB at
ss_bcs) and K (2.85 at ff_hot_low) have less margin at a crossing than at any locked corner, and
their limits still hold with room (doc/lna_core.md, Margins). `signoff sim` also ran 20
mismatch samples of sp and bias at each crossing. S21 stayed at or above 17.37 dB and the supply
current at or below 6.69 mA over them. The bias bench's copy ratios lie between 23.4 and 24.2 for M1
(drawn 21.5) and between 25.4 and 25.9 for M2 (drawn 28) over the crossings.
