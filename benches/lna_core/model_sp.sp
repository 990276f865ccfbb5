lna_core behavioural model, S-parameters with 50 ohm ports and bond wires
* The model holds the spirals and pads, so the ports meet it at the pads. It is loaded
* from lna_core.osdi in the run folder, which 'make views' builds into build/views.

vsupply supply 0 {vdd}
xwirevdd supply vdd bondwire l={lead_vdd}
xwirevss vss 0 bondwire l={lead_vss}

vport1 in vss dc 0 ac 1 portnum 1 z0 50
vport2 out vss dc 0 ac 1 portnum 2 z0 50
nlna in out vdd vss lna_model
.model lna_model lna_core_model

.control
pre_osdi lna_core.osdi
set num_threads=1
op
let idd_ma = -i(vsupply) * 1000
print idd_ma
sp lin 391 0.5e9 20e9
meas sp s21_db find vdb(s_2_1) at=5.4e9
meas sp s11_db find vdb(s_1_1) at=5.4e9
meas sp s12_db find vdb(s_1_2) at=5.4e9
meas sp s22_db find vdb(s_2_2) at=5.4e9
.endc
.end
