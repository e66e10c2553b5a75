* iso -- receive gain over transmit-mode gain at 2.44 GHz, best tune code, and the antenna
* port's impedance in transmit mode (design review R11)
* Conditions: the sign-off corner; incident 1 V (EMF AC 2 V). The tx pin goes from 0 to vdd
* by alter (no reset); then, still in transmit, the lowgain pin too (iso_tx_lg.txt: transmit
* with lowgain high, issue 14); then, lowgain still high, the tx pin back to 0 (iso_rx_lg.txt:
* receive in low gain). benches/post.py iso prints rx_tx_db (receive in the specification's
* mode over transmit with lowgain low: the locked row), ztx_re_ohm, ztx_im_ohm, rx_tx_lg_db
* (the same receive gain over transmit with lowgain high) and lg_rx_tx_db (low-gain receive
* over transmit, both with lowgain high: the low-gain model set's iso_db, design review D2).
.include spice/lna_core.spice
.include spice/lna.spice
.include spice/coil.spice
Vsup vsup 0 {vdd}
Vsrc emf 0 dc 0 ac 2
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bestcode.inc
.control
set wr_singlescale
set wr_vecnames
ac lin 1 2.44e9 2.44e9
let gd = v(outp) - v(outn)
wrdata iso_rx.txt gd v(ant)
alter vtx dc = $&vddv
ac lin 1 2.44e9 2.44e9
let gd = v(outp) - v(outn)
wrdata iso_tx.txt gd v(ant)
alter vlowgain dc = $&vddv
ac lin 1 2.44e9 2.44e9
let gd = v(outp) - v(outn)
wrdata iso_tx_lg.txt gd v(ant)
alter vtx dc = 0
ac lin 1 2.44e9 2.44e9
let gd = v(outp) - v(outn)
wrdata iso_rx_lg.txt gd v(ant)
.endc
.end
