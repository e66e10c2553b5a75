* aclg -- the low-gain mode's small-signal figures: its gain curve at every tune code, its input
* match, and where its gain peak sits against high gain's, at the best code
* Conditions: the sign-off corner; incident voltage 1 V (EMF AC 2 V on the 50 ohm antenna
* source), so v(outp) - v(outn) is the gain. The best code is the high-gain one (bestcode.inc,
* lowgain low); then, at that code, a high-gain sweep 2.0-2.9 GHz in 2 MHz steps
* (aclg_hg.txt); then lowgain high and, per code K (alter on the tune pin sources, no reset: one
* mismatch draw for both modes and every code), the same sweep in low gain
* (aclg_main_K.txt, the columns of the ac bench's ac_main_K.txt). The supply power in each mode
* from its operating point: pdc_hg_mw, pdc_lg_mw. The best code goes to aclg_best.txt.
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
print const.bestk > aclg_best.txt
* high gain at the best code (bestcode.inc left it on the tune pins)
op
let phg = -1000 * v(vsup) * i(vsup)
echo "pdc_hg_mw = $&phg"
ac lin 451 2.0e9 2.9e9
let gd = v(outp) - v(outn)
wrdata aclg_hg.txt gd v(ant) v(outp) v(outn)
* low gain
alter vlowgain dc = $&const.vddv
op
let plg = -1000 * v(vsup) * i(vsup)
echo "pdc_lg_mw = $&plg"
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let vt2 = $b2 * const.vddv
      let vt1 = $b1 * const.vddv
      let vt0 = $b0 * const.vddv
      alter vtune2 dc = $&vt2
      alter vtune1 dc = $&vt1
      alter vtune0 dc = $&vt0
      ac lin 451 2.0e9 2.9e9
      let gd = v(outp) - v(outn)
      wrdata aclg_main_{$b2}{$b1}{$b0}.txt gd v(ant) v(outp) v(outn) v(vdd) v(xlna.tank)
      setplot const
    end
  end
end
.endc
.end
