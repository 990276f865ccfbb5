lna_core S-parameters with both ports beyond a shared ground return
* As sp, but the ports and pads return to the die ground through one stated lead that
* both share, the most shared return that the block is held to.

vsupply supply 0 {vdd}
xwirevdd supply vdd bondwire l={lead_vdd}
xwirevss vss 0 bondwire l={lead_vss}
xwireshared vss ret bondwire l={lead_shared}

* INPUT
vport1 in ret dc 0 ac 1 portnum 1 z0 50
xpadin in ret pad
xlg in rfin vss spiral l={lg}

* TANKS AND DEGENERATION
xls s1 vss vss spiral l={ls}
xl1 vdd d1 vss spiral l={l1}
xl2 s2 vss vss spiral l={l2}
xl3 vdd d2 vss spiral l={l3}

* OUTPUT
xpadout out ret pad
vport2 out ret dc 0 ac 1 portnum 2 z0 50

xdut rfin s1 d1 s2 d2 out vdd vss lna_core

.control
set num_threads=1
op
let idd_ma = -i(vsupply) * 1000
print idd_ma
sp lin 391 0.5e9 20e9
meas sp s21_db find vdb(s_2_1) at=5.4e9
meas sp s11_db find vdb(s_1_1) at=5.4e9
meas sp s12_db find vdb(s_1_2) at=5.4e9
meas sp s22_db find vdb(s_2_2) at=5.4e9

* STABILITY
* Rollett K and the load-side mu over the whole sweep
let delta = s_1_1 * s_2_2 - s_1_2 * s_2_1
let loop = mag(s_1_2 * s_2_1)
let k = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2) / (2 * loop)
let s11conj = real(s_1_1) - j(imag(s_1_1))
let mu = (1 - mag(s_1_1)^2) / (mag(s_2_2 - delta * s11conj) + loop)
let k_min = vecmin(k)
let mu_min = vecmin(mu)
print k_min mu_min
.endc
.end
