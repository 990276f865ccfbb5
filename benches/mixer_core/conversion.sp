mixer_core conversion gain and LO leakage, one RF tone on a 100 MHz grid
* RF 5.4 GHz from a 50 ohm source of 10 mV open-circuit amplitude, well inside the linear range.
* LO 5.3 GHz from two 50 ohm sources of 0.6 V open-circuit amplitude each, LOP and LON in antiphase.
* Each of IFP and IFN is loaded by 500 ohm with 0.5 pF to VSS.
* The transient runs on a fixed 2 ps step, settles for a whole number of 100 MHz periods and
* writes one 10 ns period to conversion_window.txt. The post script
* 'python3 -m dhatura_sizer.mixer.spectrum' reads it and prints conv_gain_db and lo_leak_dbm. It
* fails a window whose IF does not end where it began, which a slower gate feed would need more
* settling periods to pass.

vsupply vdd 0 {vdd}

* RF SOURCE
vrf rfemf 0 dc 0 sin(0 10m 5.4g)
rrf rfemf rf 50

* LO SOURCES
vlop lopemf 0 dc 0 sin(0 0.6 5.3g)
rlop lopemf lop 50
vlon lonemf 0 dc 0 sin(0 -0.6 5.3g)
rlon lonemf lon 50

* IF LOAD
rifp ifp 0 500
cifp ifp 0 0.5p
rifn ifn 0 500
cifn ifn 0 0.5p

xdut rf lop lon ifp ifn vdd 0 mixer_core

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set numdgt=15

* SETTLING AND WINDOW
* trtol is set far up so that the truncation error never shortens the fixed step. In runs on the
* record of 6f90ddf, 4 settling periods at a 2 ps step read the gain within 0.005 dB of 40 periods
* at 1 ps at all four corners, and the leakage of a switch one finger short within 0.003 dB. At tt
* and 1 ps, reltol 1e-3 read the gain 0.019 dB low against 1e-5 and 1e-6, which agreed within 0.001 dB.
option reltol=1e-5 abstol=1e-14 vntol=1e-8 trtol=1e6
let settle_periods = 4
let window_start = settle_periods * 10n
let window_stop = window_start + 10n
tran 2p $&window_stop $&window_start 2p

let rf_emf = v(rfemf)
let rf_vr = v(rfemf) - v(rf)
let if_p = v(ifp)
let if_n = v(ifn)
linearize rf_emf rf_vr if_p if_n
wrdata conversion_window.txt rf_emf rf_vr if_p if_n
.endc
.end
