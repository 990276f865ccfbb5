# mixer_core: passive mixer from 5.4 GHz to 100 MHz on IHP SG13G2

mixer_core is a single-balanced, voltage-mode passive mixer that moves a 5.4 GHz RF down to a 100 MHz IF with a 5.3 GHz LO. Crf couples the RF input onto the common node of two sg13_lv_nmos switches. M1 passes it to IFP while LOP drives its gate through Clo1, and M2 to IFN while LON drives its gate through Clo2. Both gates are biased through Rg1 and Rg2 at half of VDD from an rppd divider, which Cbias bypasses. The switches carry no DC current, so the divider's current is the supply current of the block. The IF load's capacitance holds each IF node between the conduction intervals of its switch, so the block acts as a sampling mixer and its gain is well above the 2/pi of a memoryless switching mixer.

At tt the block gives 4.59 dB of conversion gain and -112.33 dBm of LO leakage into the RF source, from 0.0841 mA of bias current.

Every figure on this sheet comes from 'signoff run signoff/mixer.toml' (signoff 1.6c, SIGNOFF OPEN) on commit f8727fdb98e8 (2026-12-25), on the netlist that Magic extracted from the layout with wire resistance. The sheet and its plots were written from that run's folder by `python3 -m dhatura_sizer.datasheet`, which `make datasheet` calls on build/signoff/mixer.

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
| conv_gain | Conversion gain, differential IF amplitude at 100 MHz over half the open-circuit amplitude of the RF source at 5.4 GHz | ≥ 2 dB | 4.59 | 5.06 | 3.78 | 2.62 | ff_hot | 0.62 |
| iip3 | Input IP3, tones at 5.40 and 5.42 GHz, referred to the available power of the 50 ohm RF source | ≥ 5 dBm | - | - | - | - | not measured | - |
| nf_dsb | Double-sideband noise figure at 100 MHz IF, referred to 290 K and the 50 ohm source | ≤ 6 dB | - | - | - | - | not measured | - |
| lo_leak | LO power at 5.3 GHz delivered into the RF source's 50 ohm | ≤ -40 dBm | -112.33 | -118.14 | -108.66 | -108.47 | ff_hot | 68.47 |
| idd | Supply current of the gate bias | ≤ 0.2 mA | 0.0841 | 0.0721 | 0.0986 | 0.0969 | ff_cold | 0.1014 |

Goals beyond the specification, printed by the sign-off and binding nothing:

| Row | Figure | Limit | tt | ss_hot | ff_cold | ff_hot | Worst | Margin |
|---|---|---|---|---|---|---|---|---|
| iip3_stretch | Input IP3, stretch | ≥ 10 dBm | - | - | - | - | not measured | - |
| nf_dsb_stretch | Double-sideband noise figure, stretch | ≤ 3 dB | - | - | - | - | not measured | - |

Not measured in this run, and held open in the project's pending list:

- iip3 and iip3_stretch: the two-tone bench of the mixer is not built yet (tones at 5.40 and 5.42 GHz, IM3 at 80 and 140 MHz), so iip3 and iip3_stretch are not measured.
- nf_dsb and nf_dsb_stretch: the harmonic-transfer noise bench of the mixer is not built yet, so nf_dsb and nf_dsb_stretch are not measured.

## Mismatch

Monte Carlo with fixed seeds at tt, on the extracted netlist.

| Row | Figure | Limit | Samples | Least | Greatest | Mean | Sigma | Worst sample | Margin |
|---|---|---|---|---|---|---|---|---|---|
| lo_leak_mc | LO leakage into the RF source, every mismatch sample | ≤ -40 dBm | 20 | -94.98 (sample 18) | -68.98 (sample 6) | -79.03 | 7.32 | sample 6 | 28.98 |
| conv_gain_mc | Conversion gain, every mismatch sample | ≥ 2 dB | 20 | 4.52 (sample 11) | 4.68 (sample 20) | 4.59 | 0.04 | sample 11 | 2.52 |

## Area

The cell is 133.72 um by 132.58 um, 17729 um2.

## Sizes

The sizes of the sizing record design/mixer_core.sizing.toml, from which the schematic and the layout are built:

| Device | Model | Size | Total |
|---|---|---|---|
| M1 | sg13_lv_nmos | 20 fingers of 2.00 um by 0.13 um | 40 um wide |
| M2 | sg13_lv_nmos | 20 fingers of 2.00 um by 0.13 um | 40 um wide |
| Crf | cap_cmim | 4 units of 25.50 um by 25.50 um | 3.92 pF nominal |
| Clo1 | cap_cmim | 1 unit of 27.50 um by 27.50 um | 1.14 pF nominal |
| Clo2 | cap_cmim | 1 unit of 27.50 um by 27.50 um | 1.14 pF nominal |
| Cbias | cap_cmim | 1 unit of 20.00 um by 20.00 um | 0.60 pF nominal |
| Rtop | rppd | 0.50 um by 13.70 um |  |
| Rbot | rppd | 0.50 um by 13.70 um |  |
| Rg1 | rppd | 0.50 um by 12.00 um |  |
| Rg2 | rppd | 0.50 um by 12.00 um |  |

## Plots

![Spectrum of the differential IF at tt](datasheet/mixer_core_spectrum.png)

The spectrum is the differential IF (IFP - IFN) of the conversion bench's window at tt, as the peak amplitude in each 100 MHz bin up to 12 GHz, with an RF tone of 10 mV open-circuit amplitude. The IF and LO bins are marked.

The plot of IF and IM3 power against RF power is drawn from the two-tone bench, which this run does not hold.

## Views

| File | View |
|---|---|
| netlist/mixer_core.spice | schematic netlist, from xschem |
| views/mixer_core.lef | abstract for placement, from Magic |
| design/mixer_core.sizing.toml | sizing record, from the tool |
