* lgstep -- the gain step of the low-gain mode: high-gain gain minus low-gain gain at 2.44 GHz,
* best tune code (the high-gain one, from bestcode.inc, with lowgain low)
* Conditions: the sign-off corner; incident 1 V (EMF AC 2 V), so v(outp) - v(outn) is the gain.
* One ac point at 2.44 GHz with lowgain low (lgstep_hg.txt), then lowgain raised by alter on
* the fixture's source (no reset: one mismatch draw for both) and one more (lgstep_lg.txt).
* benches/post.py lgstep prints lg_step_db (high minus low), gain_hg_db and gain_lg_db. Short on
* purpose: the mode fault reruns it at every corner.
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
wrdata lgstep_hg.txt gd
alter vlowgain dc = $&const.vddv
ac lin 1 2.44e9 2.44e9
let gd = v(outp) - v(outn)
wrdata lgstep_lg.txt gd
.endc
.end
