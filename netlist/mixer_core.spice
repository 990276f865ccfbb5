** Generated from xschem/mixer_core.sch by 'make netlist' (xschem); do not edit.
.subckt mixer_core RF LOP LON IFP IFN VDD VSS
*.PININFO RF:I IFP:O IFN:O LOP:I LON:I VDD:B VSS:B
XCrf RF X cap_cmim w=25.5u l=25.5u m=4
XM1 IFP G1 X VSS sg13_lv_nmos w=28u l=0.13u ng=14 m=1
XM2 IFN G2 X VSS sg13_lv_nmos w=28u l=0.13u ng=14 m=1
XClo1 LOP G1 cap_cmim w=23u l=23u m=1
XClo2 LON G2 cap_cmim w=23u l=23u m=1
XRg1 VB G1 VSS rppd w=0.5u l=17.5u m=1 b=0
XRg2 VB G2 VSS rppd w=0.5u l=17.5u m=1 b=0
XRtop VDD VB VSS rppd w=0.5u l=14.39u m=1 b=0
XRbot VB VSS VSS rppd w=0.5u l=13u m=1 b=0
XCbias VB VSS cap_cmim w=17u l=17u m=1
.ends
