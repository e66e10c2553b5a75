* lgsettle -- settling after the lowgain pin toggles either way: high gain -> low gain -> high
* gain under a small tone, from the operating point (issue 14, row lg_settle, tt)
* Conditions: the sign-off corner (the row is set at tt); best tune code (bestcode.inc, lowgain
* low); a -40 dBm 2.44 GHz tone at the antenna (EMF peak 6.32456 mV, ramped in over 2 ns from
* 0). The transient starts from the operating point in high gain. The fixture's lowgain source
* (1 kohm to the pin) rises to vdd from 20 to 21 ns and falls back from 420 to 421 ns; the run
* ends at 820 ns. 16 points a carrier period, linearized before it is written (lgsettle.txt).
* Windows: benches/post.py lgsettle reads each mode's final level over the last 50 ns before the
* next toggle (or the end) and requires the 50 ns ahead of them within 0.05 dB of it, so that
* the level is read where the mode has settled (else the run fails). 400 ns a mode: on the
* schematic at tt the tone is within 1 dB about 60-85 ns after a toggle, and within 0.05 dB
* after about 300 ns (vcas's recovery, time constant about 100 ns). The settling time is the
* centre of the first 10-period window after the last one outside 1 dB of the final level,
* less the toggle's time (the start of the source's edge). It prints lg_settle_down_ns,
* lg_settle_up_ns and lg_settle_ns (the larger), and the tone's gain in each mode.
.include spice/lna_core.spice
.include spice/lna.spice
.include spice/coil.spice
Vsup vsup 0 {vdd}
Vsrc emf emf_t dc 0 ac 2
Bsig emf_t 0 v = v(env) * sin(6.283185307179586 * 2.44e9 * time)
Benv env 0 v = 0.00632456 * min(1, time / 2n)
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bestcode.inc
.save v(outp) v(outn) v(vsup)
.control
set wr_singlescale
set wr_vecnames
alter @vlowgain[pwl] = [ 0 0 20n 0 21n $&const.vddv 420n $&const.vddv 421n 0 ]
tran 25.6148e-12 820n 0 25.6148e-12
let vd = v(outp) - v(outn)
linearize vd
wrdata lgsettle.txt vd
.endc
.end
