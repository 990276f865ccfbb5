lna_core start-up: supply ramp with both ports attached
* The supply ramps from 0 to vdd in 1 us and the supply current is recorded for 5 us more. The
* post script 'python3 -m dhatura_sizer.startup' gives settle_us, the time from the end of the ramp
* until the current stays within 2% of its DC value. The ports are their 50 ohm terminations.

vsupply supply 0 dc {vdd} pwl(0 0 1u {vdd})
xwirevdd supply vdd bondwire l={lead_vdd}
xwirevss vss 0 bondwire l={lead_vss}

* PORTS, PADS AND SPIRALS
rport1 in vss 50
xpadin in vss pad
xlg in rfin vss spiral l={lg}
xls s1 vss vss spiral l={ls}
xl1 vdd d1 vss spiral l={l1}
xl2 s2 vss vss spiral l={l2}
xl3 vdd d2 vss spiral l={l3}
xpadout out vss pad
rport2 out vss 50

xdut rfin s1 d1 s2 d2 out vdd vss lna_core

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=12
* STARTUP
op
let startup_idd_dc = -i(vsupply)
echo startup_idd_dc = $&startup_idd_dc
tran 1n 6u 0 1n
let startup_idd = -i(vsupply)
wrdata startup.txt startup_idd
.endc
.end
