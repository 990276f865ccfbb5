* Stated models of a bond pad and a bond wire, for the benches of lna_core.
* Both are assumptions of the study and never pass marks. The kit's bondpad
* subcircuit is an empty placeholder, so it is not used.

* PAD
* pad_c to the substrate through pad_r (from models/lna_core.params.lib)
.subckt pad p sub
cpad p mid {pad_c}
rpad mid sub {pad_r}
.ends pad

* BOND WIRE
* supply and ground leads of the die; l from the sizing record, r fixed
.subckt bondwire a b l=1n
lwire a mid {l}
rwire mid b 0.1
.ends bondwire
