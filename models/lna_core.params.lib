* Generated from design/lna_core.sizing.toml by 'make sizes' (python3 -m dhatura_sizer.record); do not edit.
.param f0=5.4e9
.param spiral_q=11
.param lg=4.4n ls=0.61n
.param l1=4.99n l2=4.99n l3=6n
.param pad_c=50f pad_r=30
.param lead_vdd=1n lead_vss=1n lead_shared=0.02n
.param rref1_w=1u rref1_l=13.99u
.param rref2_w=1u rref2_l=27.21u
