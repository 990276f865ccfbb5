mixer_core operating point of the gate bias, LO and RF sources at 0 V
* The sources and the IF load of the conversion bench stay attached with their tones off, so the
* divider sees the same network.

vsupply vdd 0 {vdd}

* RF SOURCE
vrf rfemf 0 dc 0
rrf rfemf rf 50

* LO SOURCES
vlop lopemf 0 dc 0
rlop lopemf lop 50
vlon lonemf 0 dc 0
rlon lonemf lon 50

* IF LOAD
rifp ifp 0 500
cifp ifp 0 0.5p
rifn ifn 0 500
cifn ifn 0 0.5p

xdut rf lop lon ifp ifn vdd 0 mixer_core

.control
set num_threads=1
op
let idd_ma = -i(vsupply) * 1000
let vb_v = v(xdut.vb)
print idd_ma vb_v
.endc
.end
