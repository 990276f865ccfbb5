* Lumped model of an on-chip spiral over a grounded shield, for the benches of lna_core.
* This is a stated model, an assumption of the study, and never a pass mark.
*
* Series L and R, with an oxide capacitance of 3 fF per nH at each end to a shield
* that reaches the substrate node through 10 ohm. The series resistance carries a
* first-order correction for the oxide capacitance, so the one-port Q at f0 (far end
* grounded) equals spiral_q within 2% from 0.3 nH to 7 nH. spiral_q and f0 come from
* models/lna_core.params.lib, which is generated from the sizing record.

.subckt spiral p n sub l=1n
.param w0={2*3.14159265358979*f0}
.param cox={3e-6*l}
.param rs={w0*l*(1-w0*w0*l*cox)/spiral_q}
lser p mid {l}
rser mid n {rs}
coxp p shp {cox}
rshp shp sub 10
coxn n shn {cox}
rshn shn sub 10
.ends spiral
