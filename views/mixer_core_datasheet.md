# mixer_core: passive mixer from 5.4 GHz to 100 MHz on IHP SG13G2

mixer_core is a single-balanced, voltage-mode passive mixer that moves a 5.4 GHz RF down to a 100 MHz IF with a 5.3 GHz LO. Crf couples the RF input onto the common node of two sg13_lv_nmos switches. M1 passes it to IFP while LOP drives its gate through Clo1, and M2 to IFN while LON drives its gate through Clo2. Both gates are biased through Rg1 and Rg2 from an rppd divider on VDD, which Cbias bypasses. The switches carry no DC current, so the divider's current is the supply current of the block. The IF load's capacitance holds each IF node between the conduction intervals of its switch, so the block acts as a sampling mixer and its gain is well above the 2/pi of a memoryless switching mixer.

At tt the block gives 5.02 dB of conversion gain, -118.43 dBm of LO leakage into the RF source, an IIP3 of 5.60 dBm and a double-sideband NF of 3.98 dB, from 0.0841 mA of bias current.

Every figure on this sheet comes from 'signoff run signoff/mixer.toml' (signoff 1.6c, SIGNOFF PASS) on commit 69d8eaf32a7c (2026-12-25), on the netlist that Magic extracted from the layout with wire resistance. The sheet and its plots were written from that run's folder by `python3 -m dhatura_sizer.datasheet`, which `make datasheet` calls on build/signoff/mixer.

## Pins

| Pin | Direction | Use | Connects to |
|---|---|---|---|
| RF | input | signal | RF input, AC-coupled by Crf to the switches' common node; from the LNA's output or a 50 ohm source |
| LOP | input | signal | LO input, AC-coupled by Clo1 to the gate of M1 |
| LON | input | signal | LO input in antiphase to LOP, AC-coupled by Clo2 to the gate of M2 |
| IFP | output | signal | IF output, drain of M1, to the IF load |
| IFN | output | signal | IF output, drain of M2, to the IF load |
| VDD | inout | power | supply, 1.2 V; feeds the gate bias divider only |
| VSS | inout | ground | ground and substrate |

## Conditions of use

Every bench of the block states the conditions of the specification in the same way:

- RF at 5.4 GHz from a 50 ohm source. Conversion gain is referred to half the source's open-circuit amplitude and IIP3 to its available power.
- LO at 5.3 GHz, a differential sine from two 50 ohm sources in antiphase at LOP and LON, each of 0.6 V open-circuit amplitude.
- IF at 100 MHz into 500 ohm with 0.5 pF from each of IFP and IFN to VSS. The load stands for the input of the IF amplifier, which is not part of the block, so it is noiseless in the noise bench.
- VDD at the corner's supply, which feeds the bias divider alone.

| Corner | Process | Supply (V) | Temperature (C) | Resistors | Capacitors |
|---|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical | typical |
| ss_hot | ss | 1.14 | 85 | wcs | wcs |
| ff_cold | ff | 1.26 | -40 | bcs | bcs |
| ff_hot | ff | 1.26 | 85 | bcs | bcs |

## Performance

Every row of the specification at the four corners, with the corner of least margin.

| Row | Figure | Limit | tt | ss_hot | ff_cold | ff_hot | Worst | Margin |
|---|---|---|---|---|---|---|---|---|
| conv_gain | Conversion gain, differential IF amplitude at 100 MHz over half the open-circuit amplitude of the RF source at 5.4 GHz | ≥ 2 dB | 5.02 | 5.18 | 4.60 | 3.69 | ff_hot | 1.69 |
| iip3 | Input IP3, tones at 5.40 and 5.42 GHz, referred to the available power of the 50 ohm RF source | ≥ 5 dBm | 5.60 | 5.44 | 5.74 | 6.71 | ss_hot | 0.44 |
| nf_dsb | Double-sideband noise figure at 100 MHz IF, referred to 290 K and the 50 ohm source | ≤ 6 dB | 3.98 | 4.51 | 3.56 | 5.48 | ff_hot | 0.52 |
| lo_leak | LO power at 5.3 GHz delivered into the RF source's 50 ohm | ≤ -40 dBm | -118.43 | -120.35 | -115.35 | -115.51 | ff_cold | 75.35 |
| idd | Supply current of the gate bias | ≤ 0.2 mA | 0.0841 | 0.0721 | 0.0987 | 0.0969 | ff_cold | 0.1013 |

Goals beyond the specification, printed by the sign-off and binding nothing:

| Row | Figure | Limit | tt | ss_hot | ff_cold | ff_hot | Worst | Margin |
|---|---|---|---|---|---|---|---|---|
| iip3_stretch | Input IP3, stretch | ≥ 10 dBm | 5.60 | 5.44 | 5.74 | 6.71 | ss_hot | missed by 4.56 |
| nf_dsb_stretch | Double-sideband noise figure, stretch | ≤ 3 dB | 3.98 | 4.51 | 3.56 | 5.48 | ff_hot | missed by 2.48 |

## Mismatch

Monte Carlo with fixed seeds at tt, on the extracted netlist.

| Row | Figure | Limit | Samples | Least | Greatest | Mean | Sigma | Worst sample | Margin |
|---|---|---|---|---|---|---|---|---|---|
| lo_leak_mc | LO leakage into the RF source, every mismatch sample | ≤ -40 dBm | 20 | -97.83 (sample 18) | -69.06 (sample 4) | -79.28 | 8.04 | sample 4 | 29.06 |
| conv_gain_mc | Conversion gain, every mismatch sample | ≥ 2 dB | 20 | 4.96 (sample 13) | 5.05 (sample 14) | 5.01 | 0.02 | sample 13 | 2.96 |

## Area

The cell is 124.72 um by 128.02 um, 15967 um2.

## Sizes

The sizes of the sizing record design/mixer_core.sizing.toml, from which the schematic and the layout are built:

| Device | Model | Size | Total |
|---|---|---|---|
| M1 | sg13_lv_nmos | 14 fingers of 2.00 um by 0.13 um | 28 um wide |
| M2 | sg13_lv_nmos | 14 fingers of 2.00 um by 0.13 um | 28 um wide |
| Crf | cap_cmim | 4 units of 25.50 um by 25.50 um | 3.92 pF nominal |
| Clo1 | cap_cmim | 1 unit of 23.00 um by 23.00 um | 0.80 pF nominal |
| Clo2 | cap_cmim | 1 unit of 23.00 um by 23.00 um | 0.80 pF nominal |
| Cbias | cap_cmim | 1 unit of 17.00 um by 17.00 um | 0.44 pF nominal |
| Rtop | rppd | 0.50 um by 14.39 um |  |
| Rbot | rppd | 0.50 um by 13.00 um |  |
| Rg1 | rppd | 0.50 um by 17.50 um |  |
| Rg2 | rppd | 0.50 um by 17.50 um |  |

## Plots

![Spectrum of the differential IF at tt](datasheet/mixer_core_spectrum.png)

The spectrum is the differential IF (IFP - IFN) of the conversion bench's window at tt, as the peak amplitude in each 100 MHz bin up to 12 GHz, with an RF tone of 10 mV open-circuit amplitude. The IF and LO bins are marked.

![IF and IM3 power per tone against RF power at tt](datasheet/mixer_core_power.png)

The points of the power plot are the two levels of the two-tone bench at tt, and the lines run through the low level with slopes 1 and 3. They cross at the IIP3 of the upper IM3 product, 5.60 dBm.

## Views

| File | View |
|---|---|
| netlist/mixer_core.spice | schematic netlist, from xschem |
| views/mixer_core.lef | abstract for placement, from Magic |
| design/mixer_core.sizing.toml | sizing record, from the tool |
