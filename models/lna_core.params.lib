* Generated from design/lna_core.sizing.toml by 'make sizes' (python3 -m dhatura_sizer.record); do not edit.
.param f0=5.4e9
.param spiral_q=11
.param lg=5.09n ls=0.67n
.param l1=5.4n l2=5.4n l3=6.25n
.param pad_c=50f pad_r=30
.param lead_vdd=1n lead_vss=1n lead_shared=0.02n
.param rref1_w=1u rref1_l=9.04u
.param rref2_w=1u rref2_l=23.29u
