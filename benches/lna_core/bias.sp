lna_core operating point with both 50 ohm ports attached
* The ports stay on so that the operating point is the one that sp and noise
* see. They land on the die ground, as in sp. Branch currents are read in the
* spirals that feed each drain.

vsupply supply 0 {vdd}
xwirevdd supply vdd bondwire l={lead_vdd}
xwirevss vss 0 bondwire l={lead_vss}

* PORTS, PADS AND SPIRALS
vport1 in vss dc 0 ac 1 portnum 1 z0 50
xpadin in vss pad
xlg in rfin vss spiral l={lg}
xls s1 vss vss spiral l={ls}
xl1 vdd d1 vss spiral l={l1}
xl2 s2 vss vss spiral l={l2}
xl3 vdd d2 vss spiral l={l3}
xpadout out vss pad
vport2 out vss dc 0 ac 1 portnum 2 z0 50

xdut rfin s1 d1 s2 d2 out vdd vss lna_core

* REFERENCE REPLICAS
* The reference currents cannot be probed inside the block, so each is read in a
* replica of its rppd, driven in a second operating point with the voltage that
* the block's reference resistor sees.
vrep1 rep1 0 dc 0
xrep1 rep1 0 0 rppd w={rref1_w} l={rref1_l} b=0
vrep2 rep2 0 dc 0
xrep2 rep2 0 0 rppd w={rref2_w} l={rref2_l} b=0

.control
set num_threads=1
op
let idd_ma = -i(vsupply) * 1000
let i1_ma = l.xl1.lser#branch * 1000
let i2_ma = l.xl3.lser#branch * 1000
let vg1_v = v(xdut.g1)
let vg2_v = v(xdut.g2)
let vref1 = v(vdd) - v(xdut.g3)
let vref2 = v(vdd) - v(xdut.g4)
print idd_ma i1_ma i2_ma vg1_v vg2_v
alter vrep1 dc = vref1
alter vrep2 dc = vref2
op
let iref1_ma = -i(vrep1) * 1000
let iref2_ma = -i(vrep2) * 1000
let ratio1 = op1.i1_ma / iref1_ma
let ratio2 = op1.i2_ma / iref2_ma
print iref1_ma iref2_ma ratio1 ratio2
.endc
.end
