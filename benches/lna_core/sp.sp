lna_core S-parameters with 50 ohm ports, spirals, pads and bond wires
* The ports land on the die ground beside their pads, as on-wafer probes do. The
* supply and its return reach the die through stated leads from the sizing record.

vsupply supply 0 {vdd}
xwirevdd supply vdd bondwire l={lead_vdd}
xwirevss vss 0 bondwire l={lead_vss}

* INPUT
vport1 in vss dc 0 ac 1 portnum 1 z0 50
xpadin in vss pad
xlg in rfin vss spiral l={lg}

* TANKS AND DEGENERATION
xls s1 vss vss spiral l={ls}
xl1 vdd d1 vss spiral l={l1}
xl2 s2 vss vss spiral l={l2}
xl3 vdd d2 vss spiral l={l3}

* OUTPUT
xpadout out vss pad
vport2 out vss dc 0 ac 1 portnum 2 z0 50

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

* SWEEP FOR THE DATASHEET AND THE MODEL
let s11_re = real(s_1_1)
let s11_im = imag(s_1_1)
let s21_re = real(s_2_1)
let s21_im = imag(s_2_1)
let s12_re = real(s_1_2)
let s12_im = imag(s_1_2)
let s22_re = real(s_2_2)
let s22_im = imag(s_2_2)
set wr_vecnames
set wr_singlescale
set numdgt=12
wrdata sp_sweep.txt s11_re s11_im s21_re s21_im s12_re s12_im s22_re s22_im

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
