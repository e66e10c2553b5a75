* tran -- the whole circuit from power-up: the supply ramps from 0 to vdd in 20 ns, then a
* -40 dBm 2.44 GHz tone at the antenna (ramped in over 2 ns from 20 ns), best tune code.
* Prints (benches/post.py tran): settle_ns, the time after which the output tone stays within
* 0.05 dB of its final 5 ns window (found in the run: design review R12); gain_db over the
* windows after it; pdc_mw, the mean supply power after it; iref_headroom_v, the least voltage
* across the reference source after it (design review R13). It reads the LNA's ports only, so it
* runs on the extracted core as on the schematic (plan review P2); the devices' own margins are in
* benches/margins.sp.
.include spice/lna_core.spice
.include spice/lna.spice
.include spice/coil.spice
Vsup vsup 0 dc {vdd} pwl(0 0 20n {vdd})
Vsrc emf emf_t dc 0 ac 2
Bsig emf_t 0 v = v(env) * sin(6.283185307179586 * 2.44e9 * time)
Benv env 0 v = 0.00632456 * min(1, max(0, (time - 20n) / 2n))
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bestcode.inc
.save v(outp) v(outn) v(vsup) v(iref) i(vsup)
.control
set wr_singlescale
set wr_vecnames
* the best code is found at the full supply; the transient then starts from a dead supply
* (ngspice takes a source's DC value for the operating point, so it is set to 0 here)
alter vsup dc = 0
tran 25.6148e-12 3u 0 25.6148e-12
let vd = v(outp) - v(outn)
let isup = -i(vsup)
let vsup = v(vsup)
let vref = v(iref)
linearize vd isup vsup vref
wrdata tran.txt vd isup vsup vref
.endc
.end
