lna_core behavioural model, noise figure with noiseless 50 ohm terminations and bond wires
* As the noise bench of the block: F = 1 + Svin / (4 k 290 K 50 ohm).

vsupply supply 0 {vdd}
xwirevdd supply vdd bondwire l={lead_vdd}
xwirevss vss 0 bondwire l={lead_vss}

vsource emf vss dc 0 ac 1
rsource emf in 50 noisy=0
rload out vss 50 noisy=0
nlna in out vdd vss lna_model
.model lna_model lna_core_model

.control
pre_osdi lna_core.osdi
set num_threads=1
noise v(out, vss) vsource lin 1 5.4e9 5.4e9
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
.end
