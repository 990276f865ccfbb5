lna_core noise figure with noiseless 50 ohm terminations, spirals, pads and bond wires
* As sp, with the source behind a noiseless 50 ohm and a noiseless 50 ohm load, so that every other
* noise source of the circuit is at the corner's temperature and the source's is referred to 290 K:
* F = 1 + Svin / (4 k 290 K 50 ohm). The comparison of the sizing tool takes NF the same way.

vsupply supply 0 {vdd}
xwirevdd supply vdd bondwire l={lead_vdd}
xwirevss vss 0 bondwire l={lead_vss}

* INPUT
vsource emf vss dc 0 ac 1
rsource emf in 50 noisy=0
xpadin in vss pad
xlg in rfin vss spiral l={lg}

* TANKS AND DEGENERATION
xls s1 vss vss spiral l={ls}
xl1 vdd d1 vss spiral l={l1}
xl2 s2 vss vss spiral l={l2}
xl3 vdd d2 vss spiral l={l3}

* OUTPUT
xpadout out vss pad
rload out vss 50 noisy=0

xdut rfin s1 d1 s2 d2 out vdd vss lna_core

.control
set num_threads=1
noise v(out, vss) vsource lin 1 5.4e9 5.4e9
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db

* SWEEP FOR THE DATASHEET
noise v(out, vss) vsource lin 61 3e9 9e9
* A single point makes no integrated plot, so the first analysis left noise1 alone and the
* spectrum of this one is noise2 (noise3 holds its integral).
setplot noise2
let nf_sweep_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
set wr_vecnames
set wr_singlescale
wrdata nf_sweep.txt nf_sweep_db
.endc
.end
