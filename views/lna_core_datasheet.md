# lna_core: 5.4 GHz low-noise amplifier on IHP SG13G2

lna_core is a two-stage LNA for 5.4 GHz receivers, supplied from 1.2 V. A common-source stage with inductive degeneration (M1) drives, through a coupling capacitor, a common-gate stage (M2). Each stage has an LC tank at its drain, and both are biased by current mirrors from rppd references. The spirals and the bond pads are outside the cell.

At tt the block gives 17.7 dB of gain with a noise figure of 2.32 dB and an IIP3 of -11.0 dBm, from 5.62 mA.

Every figure on this sheet comes from 'signoff run signoff/lna.toml' (signoff 1.6c, SIGNOFF PASS) on commit e8d2f237a04d (2026-12-25), on the netlist that Magic extracted from the layout with wire resistance. The sheet, its plots, the Touchstone files and the behavioural model were written from that run by `python3 -m dhatura_sizer.datasheet build/signoff/lna` (`make datasheet`).

## Pins

| Pin | Direction | Use | Function |
|---|---|---|---|
| RFIN | input | signal | RF input from the RFIN pad through Lg; AC-coupled to the gate of M1 by Cin inside |
| S1 | inout | signal | source of M1, to Ls |
| D1 | inout | signal | drain of M1, to L1 |
| S2 | inout | signal | source of M2 (common-gate input), to L2 |
| D2 | inout | signal | drain of M2, to L3 |
| RFOUT | output | signal | RF output to the RFOUT pad; AC-coupled from D2 by C3, with Cm and Rout to VSS inside |
| VDD | inout | power | supply, 1.2 V; Cdec inside |
| VSS | inout | ground | ground and substrate |

## Conditions of use

The figures hold with the block connected as the benches connect it:

- Lg 4.4 nH from the RFIN pad to RFIN, Ls 0.61 nH from S1 and L2 4.99 nH from S2 to VSS, L1 4.99 nH from VDD to D1 and L3 6 nH from VDD to D2. Each spiral is the stated lumped model of models/spiral.lib with a Q of 11 at 5.4 GHz. The model's series resistance holds down to DC: 12.7 ohm in Lg, 1.9 ohm in Ls, 14.1 ohm in L1, 14.1 ohm in L2 and 16.2 ohm in L3. The bias depends on it, because the sources of M1 and M2 return to VSS through Ls and L2. Spirals of lower DC resistance raise the supply current: at ff_hot, spirals with the DC resistance of a metal winding take it above the specification's 8 mA.
- A bond pad at RFIN and at RFOUT, 50 fF in series with 30 ohm to VSS (models/pad.lib).
- The supply reaches VDD through a lead of 1 nH and VSS returns through a lead of 1 nH, each with 0.1 ohm. Cdec (10.8 pF of MIM) is inside the cell between VDD and VSS.
- 50 ohm source and load, returned to the die ground beside the pads. The rows named *_shared_return hold with both ports returned through a shared ground of 20 pH, the most the block allows.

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
| s21 | Forward gain S21 at 5.4 GHz | ≥ 16 dB | 17.69 | 16.52 | 17.66 | 17.13 | ss_hot | 0.52 |
| nf | Noise figure at 5.4 GHz, referred to 50 ohm | ≤ 3 dB | 2.32 | 2.77 | 1.84 | 2.64 | ss_hot | 0.23 |
| s11 | Input match S11 at 5.4 GHz | ≤ -10 dB | -14.87 | -13.88 | -20.23 | -18.05 | ss_hot | 3.88 |
| iip3 | Input IP3, two tones near 5.4 GHz | ≥ -12 dBm | -11.01 | -9.39 | -11.56 | -11.24 | ff_cold | 0.44 |
| s12 | Reverse isolation S12 at 5.4 GHz | ≤ -30 dB | -33.55 | -32.74 | -35.50 | -34.38 | ss_hot | 2.74 |
| idd | Supply current, bias included | ≤ 8 mA | 5.62 | 4.55 | 6.77 | 7.40 | ff_hot | 0.60 |
| k_min | Least Rollett factor K from 0.5 GHz to 20 GHz | ≥ 1 | 2.93 | 2.99 | 2.92 | 2.80 | ff_hot | 1.802 |
| mu_min | Least stability factor mu from 0.5 GHz to 20 GHz | ≥ 1 | 1.048 | 1.044 | 1.053 | 1.053 | ss_hot | 0.044 |
| startup | Supply current within 2% of its DC value after the supply ramp | ≤ 2 us | 0.054 | 0.101 | 0.024 | 0.021 | ss_hot | 1.899 |
| s12_shared_return | S12 at 5.4 GHz, both ports beyond a shared 20 pH ground return | ≤ -30 dB | -32.46 | -31.78 | -34.22 | -33.13 | ss_hot | 1.78 |
| k_min_shared_return | Least Rollett factor K, both ports beyond a shared 20 pH ground return | ≥ 1 | 2.67 | 2.71 | 2.68 | 2.57 | ff_hot | 1.568 |
| mu_min_shared_return | Least mu, both ports beyond a shared 20 pH ground return | ≥ 1 | 1.048 | 1.044 | 1.053 | 1.053 | ss_hot | 0.044 |

Goals beyond the specification, printed by the sign-off and binding nothing:

| Row | Figure | Limit | tt | ss_hot | ff_cold | ff_hot | Worst | Margin |
|---|---|---|---|---|---|---|---|---|
| nf_stretch | Noise figure at 5.4 GHz, stretch | ≤ 2 dB | 2.32 | 2.77 | 1.84 | 2.64 | ss_hot | missed by 0.77 |
| iip3_stretch | Input IP3, stretch | ≥ -6 dBm | -11.01 | -9.39 | -11.56 | -11.24 | ff_cold | missed by 5.56 |

## Mismatch

Monte Carlo with fixed seeds at tt, on the extracted netlist.

| Row | Figure | Limit | Samples | Least | Mean | Greatest | Sigma | Worst sample | Margin |
|---|---|---|---|---|---|---|---|---|---|
| idd_mc | Supply current, every mismatch sample | ≤ 8 mA | 20 | 5.34 | 5.59 | 5.85 | 0.15 | sample 3 | 2.15 |
| s21_mc | S21 at 5.4 GHz, every mismatch sample | ≥ 16 dB | 20 | 17.50 | 17.66 | 17.81 | 0.08 | sample 17 | 1.50 |

| Row | Figure | Over | Value |
|---|---|---|---|
| idd_spread | Relative spread of the supply current over mismatch | tt, sigma/mean of 20 samples | 2.71% |
| s21_spread | Spread of S21 over mismatch | tt, sigma of 20 samples | 0.08 dB |

## Area

The cell is 187.84 um by 231.34 um, 43455 um2, without the spirals and pads.

## Plots

![S21 at the four corners](datasheet/s21.png)

![S11 at the four corners](datasheet/s11.png)

![S22 at the four corners](datasheet/s22.png)

![Noise figure at the four corners](datasheet/nf.png)

![Output and IM3 power per tone against input power at tt](datasheet/power.png)

The points of the power plot are the two levels of the two-tone bench at tt, and the lines run through the low level with slopes 1 and 3. They cross at the IIP3 of the upper IM3 product, -11.01 dBm.

## Views

| File | View |
|---|---|
| netlist/lna_core.spice | schematic netlist, from xschem |
| views/lna_core.lef | abstract for placement, from Magic |
| views/lna_core_{tt,ss_hot,ff_cold,ff_hot}.s2p | S-parameters from the RFIN pad to the RFOUT pad, 0.5 GHz to 20 GHz, Touchstone |
| views/lna_core.values.csv | the run's values.csv, the source of the tables above |
| views/lna_core.va | behavioural model in Verilog-A |

### Behavioural model

`lna_core_model` stands for the block from the RFIN pad to the RFOUT pad, spirals and pads included, with VDD and VSS. `make views` compiles it with OpenVAF into build/views/lna_core.osdi, which an ngspice deck loads with `pre_osdi`:

```
nlna rfin_pad rfout_pad vdd vss lna_model
.model lna_model lna_core_model
```

Each port is 50 ohm in series with a source driven by its outgoing wave, so the S-parameters at 5.4 GHz are those of tt. Away from 5.4 GHz every S-parameter falls off as a fourth-order band-pass of the stated bandwidth, so the input and output tend to 50 ohm out of band, unlike the block. A noise voltage in series with the input gives the NF from a 50 ohm source, and Fmin and the optimum source are not modelled. A tanh on the forward wave gives the IIP3 and a soft output limit. The supply current scales with the supply voltage, and nothing else follows the supply or the temperature. The RF ports are DC-blocked by 1 nF. Its parameters, at tt:

| Parameter | Value | Unit |
|---|---|---|
| freq | 5.4e+09 | Hz, where the S-parameters below hold |
| z0 | 50 | ohm, reference of the S-parameters |
| s11_db | -14.868 | dB |
| s11_deg | 87.074 | degrees |
| s21_db | 17.6853 | dB |
| s21_deg | 144.75 | degrees |
| s12_db | -33.5471 | dB |
| s12_deg | 131.865 | degrees |
| s22_db | -13.5729 | dB |
| s22_deg | -37.0021 | degrees |
| bandwidth | 8.19084e+08 | Hz, 3 dB width of S21 |
| nf_db | 2.31722 | dB, from a 50 ohm source |
| iip3_dbm | -11.0139 | dBm per tone, available from the source |
| idd_ma | 5.61799 | mA at vdd_nominal |

tests/test_behavioural.py runs the sp, noise and ip3 benches of the model (benches/lna_core/model_*.sp) and holds its S21, S11, NF and IIP3 within 0.5 dB of the tt column above.
