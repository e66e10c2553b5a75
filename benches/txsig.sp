* txsig -- transmit mode under the transmitter's signal: +10 dBm of available power at the
* antenna (EMF 2.0 V peak, the plan's stated assumption), 2.44 GHz, ramped in over 2 ns.
* Prints (benches/post.py txsig): vg_peak_v, the LNA gate's peak over the last 6 ns (the plan
* asks <= 0.2 V), and vdev_max_v, the largest voltage across a transistor on the signal path
* (the shunt switch's drain and its gate to drain, M1's gate to source and to drain) over the run (<= 1.98 V).
.include spice/lna_core.spice
.include spice/lna.spice
.include spice/coil.spice
Vsup vsup 0 {vdd}
Vsrc emf emf_t dc 0 ac 2
Bsig emf_t 0 v = v(env) * sin(6.283185307179586 * 2.44e9 * time)
Benv env 0 v = 2.0 * min(1, time / 2n)
.include $ROOT/benches/fixture.inc
.control
set wr_singlescale
set wr_vecnames
op
let vddv = v(vsup)
alter vtx dc = $&vddv
tran 12.8074e-12 12n 0 12.8074e-12
let vg = v(xlna.g)
let vgs1 = v(xlna.g) - v(xlna.s)
let vgd1 = v(xlna.g) - v(xlna.xcore.xcas.d1)
let vswg = v(xlna.xsw.swg) - v(xlna.g)
linearize vg vgs1 vgd1 vswg
wrdata txsig.txt vg vgs1 vgd1 vswg
.endc
.end
