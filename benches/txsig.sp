* txsig -- transmit mode under the transmitter's signal: +10 dBm of available power at the
* antenna (EMF 2.0 V peak, the plan's stated assumption), 2.44 GHz, ramped in over 2 ns; tune
* code 0, tx pin high.
* Prints (benches/post.py txsig): vg_peak_v, the LNA gate's peak over the last 6 ns (the plan
* asks <= 0.2 V), and vdev_max_v, the largest voltage across any two terminals of a transistor
* over the run (<= 1.98 V, design review B4). The devices that see the signal are probed pair by
* pair: the shunt switch, M1, the tank cascode's and the steering cascode's finger groups and
* the three bank switches. Every other transistor (drivers, bias, the s2d stage) sits between the on-chip vss
* and vdd with no more than the tank's residue of the signal on it, so it is bounded by the
* on-chip supply's peak, which is printed as vdd_chip_max_v and counted in vdev_max_v.
* It probes nets inside lna_core, so it runs on the schematic:
*   signoff sim signoff/lna.toml txsig --schematic --corner C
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
* the shunt switch: gate-drain, gate-source, drain-source
let sw_gd = v(xlna.xsw.swg) - v(xlna.g)
let sw_gs = v(xlna.xsw.swg)
* M1: gate-source, gate-drain, drain-source
let m1_gs = v(xlna.gm1) - v(xlna.s)
let m1_gd = v(xlna.gm1) - v(xlna.xcore.xcas.d1)
let m1_ds = v(xlna.xcore.xcas.d1) - v(xlna.s)
* the tank cascode and the steering cascode (drains at the tank and at vdd, sources at d1), each
* in two finger groups: the always-on groups XM2A and XM3A on vcas, the switched groups XM2B on
* ghg and XM3B on glg (lna_mode holds both at vss in transmit)
let m2_ds = v(xlna.tank) - v(xlna.xcore.xcas.d1)
let m2_gd = v(xlna.tank) - v(xlna.xcore.vcas)
let m2b_gd = v(xlna.tank) - v(xlna.xcore.ghg)
let m3_ds = v(vdd) - v(xlna.xcore.xcas.d1)
let m3_gd = v(vdd) - v(xlna.xcore.vcas)
let m3b_gd = v(vdd) - v(xlna.xcore.glg)
* the bank switches: drain-source and drain-gate
let b0_ds = v(xlna.xcore.xbank.d0)
let b0_dg = v(xlna.xcore.xbank.d0) - v(xlna.xcore.xbank.g0)
let b1_ds = v(xlna.xcore.xbank.d1)
let b1_dg = v(xlna.xcore.xbank.d1) - v(xlna.xcore.xbank.g1)
let b2_ds = v(xlna.xcore.xbank.d2)
let b2_dg = v(xlna.xcore.xbank.d2) - v(xlna.xcore.xbank.g2)
* the on-chip supply: the bound of every other transistor
let vdd_chip = v(vdd)
linearize vg sw_gd sw_gs m1_gs m1_gd m1_ds m2_ds m2_gd m2b_gd m3_ds m3_gd m3b_gd b0_ds b0_dg b1_ds b1_dg b2_ds b2_dg vdd_chip
wrdata txsig.txt vg sw_gd sw_gs m1_gs m1_gd m1_ds m2_ds m2_gd m2b_gd m3_ds m3_gd m3b_gd b0_ds b0_dg b1_ds b1_dg b2_ds b2_dg vdd_chip
.endc
.end
