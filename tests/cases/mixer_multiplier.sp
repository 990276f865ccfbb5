multiplier of known product in place of mixer_core, for the conversion post script
* The RF node is matched (50 ohm source, 50 ohm to ground), so it carries half of the 10 mV EMF
* at 5.4 GHz. A 0.4 mA current at 5.3 GHz into that node stands for the LO leakage and puts
* 10 mV across the source resistor, 1 uW or -30 dBm. The IF outputs are 2 and -1 times the
* product of the RF node with a 1 V tone at 5.3 GHz, so the differential IF at 100 MHz is
* 3 x 5 mV / 2 = 7.5 mV over a half EMF of 5 mV, a gain of 1.5 (+3.522 dB).
* The test appends the control lines of the conversion bench.

vrf rfemf 0 dc 0 sin(0 10m 5.4g)
rrf rfemf rf 50
rterm rf 0 50
ileak 0 rf dc 0 sin(0 0.4m 5.3g)
vlo lo 0 dc 0 sin(0 1 5.3g)
bifp ifp 0 v = 0.05 + 2 * v(rf) * v(lo)
bifn ifn 0 v = -1 * v(rf) * v(lo)
