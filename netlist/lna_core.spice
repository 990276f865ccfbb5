** Generated from xschem/lna_core.sch by 'make netlist' (xschem); do not edit.
.subckt lna_core RFIN S1 D1 S2 D2 RFOUT VDD VSS
*.PININFO RFIN:I S1:B D1:B S2:B D2:B RFOUT:O VDD:B VSS:B
XCin G1 RFIN cap_cmim w=28.4u l=28.4u m=3
XM1 D1 G1 S1 VSS sg13_lv_nmos w=86u l=0.13u ng=43 m=1
XC1 D1 VSS cap_cmim w=6.33u l=6.33u m=1
XCc D1 S2 cap_cmim w=28.42u l=28.42u m=2
XC2 S2 VSS cap_cmim w=7.5u l=7.5u m=1
XM2 D2 G2 S2 VSS sg13_lv_nmos w=56u l=0.13u ng=28 m=1
XC3 D2 RFOUT cap_cmim w=7.13u l=7.13u m=1
XCm RFOUT VSS cap_cmim w=3.6u l=3.6u m=1
XRout RFOUT VSS VSS rppd w=0.5u l=3.85u m=1 b=0
XRref1 VDD G3 VSS rppd w=1u l=13.99u m=1 b=0
XM3 G3 G3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 m=1
XRb1 G3 G1 VSS rppd w=0.5u l=4.62u m=1 b=0
XRref2 VDD G4 VSS rppd w=1u l=27.21u m=1 b=0
XM4 G4 G4 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRb2 G4 G2 VSS rppd w=0.5u l=12.17u m=1 b=0
XCb2 G2 VSS cap_cmim w=28.68u l=28.68u m=8
XCdec VDD VSS cap_cmim w=30u l=30u m=8
.ends
