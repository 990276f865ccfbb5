** Generated from xschem/mixer_core.sch by 'make netlist' (xschem); do not edit.
.subckt mixer_core RF LOP LON IFP IFN VDD VSS
*.PININFO RF:I IFP:O IFN:O LOP:I LON:I VDD:B VSS:B
XCrf RF X cap_cmim w=25.5u l=25.5u m=4
XM1 IFP G1 X VSS sg13_lv_nmos w=40u l=0.13u ng=20 m=1
XM2 IFN G2 X VSS sg13_lv_nmos w=40u l=0.13u ng=20 m=1
XClo1 LOP G1 cap_cmim w=27.5u l=27.5u m=1
XClo2 LON G2 cap_cmim w=27.5u l=27.5u m=1
XRg1 VB G1 VSS rppd w=0.5u l=12u m=1 b=0
XRg2 VB G2 VSS rppd w=0.5u l=12u m=1 b=0
XRtop VDD VB VSS rppd w=0.5u l=13.7u m=1 b=0
XRbot VB VSS VSS rppd w=0.5u l=13.7u m=1 b=0
XCbias VB VSS cap_cmim w=20u l=20u m=1
.ends
