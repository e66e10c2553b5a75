* rxtx -- receive after transmit (design review B8): the LNA sits in transmit mode (tx high)
* with a -40 dBm 2.44 GHz tone at the antenna, then tx falls at 200 ns (1 ns edge) and the
* receive gain comes back. Best tune code, full supply from the start.
* In transmit the shunt switch holds M1's gate at vss; on release the gate recharges from vg
* through the 110 kohm gate feed, which sets the recovery.
* Prints (benches/post.py rxtx): recovery_ns, the time from tx's fall until the output tone
* stays within 0.05 dB of its final 5 ns window (the same rule as tran's settle_ns);
* recovery_1db_ns, the same within 1 dB; gain_db after recovery.
.include spice/lna_core.spice
.include spice/lna.spice
.include spice/coil.spice
Vsup vsup 0 {vdd}
Vsrc emf emf_t dc 0 ac 2
Bsig emf_t 0 v = 0.00632456 * sin(6.283185307179586 * 2.44e9 * time)
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bestcode.inc
.save v(outp) v(outn) v(vsup)
.control
set wr_singlescale
set wr_vecnames
alter @vtx[pwl] = [ 0 $&vddv 200n $&vddv 201n 0 ]
tran 25.6148e-12 3.2u 0 25.6148e-12
let vd = v(outp) - v(outn)
linearize vd
wrdata rxtx.txt vd
.endc
.end
