* ac -- gain, input match and tuning of the LNA at every tune code (receive mode)
* Conditions: the sign-off corner (models, temperature and vdd from signoff); incident
* voltage 1 V (EMF AC 2 V on the 50 ohm antenna source), so v(outp) - v(outn) is the gain.
* Per code K (alter on the tune pin sources then run; no reset, so all eight codes share one
* mismatch draw):
*   main sweep 2.0-2.9 GHz in 2 MHz steps: gain, S11, outp/outn, on-chip vdd, the tank;
*   tank sweep 1.8-3.4 GHz in 2 MHz steps with 1 A AC into the tank (antenna source at 0):
*   the tank's own resonance; and, in the same run, the bank alone: a second lna_bank from its
*   own 1.8 V-style supply, its tank pin at DC vdd with AC 1 V, on the same tune pins.
* Code 0 is run again at the end: its sweep must repeat exactly (one die for all codes).
* benches/post.py ac reads the files and prints the figures (see its header).
.include spice/lna_core.spice
.include spice/lna.spice
.include spice/coil.spice
Vsup vsup 0 {vdd}
Vsrc emf 0 dc 0 ac 2
.include $ROOT/benches/fixture.inc
* tank probe: AC current into the tank node, off in the main sweep
Itank 0 xlna.tank dc 0 ac 0
* bank probe: the bank alone, as the LNA's tank drives it (DC at vdd)
Vbp bp 0 dc {vdd} ac 0
Vddp vddp 0 dc {vdd}
* the bank's tank straps, which a capacitance-only extraction leaves out (design review B3): the
* met5 link from the tank port, 5.68 x 37.3 um (6.6 sq x 0.029 ohm/sq = 0.19 ohm), and the met3
* column under the units' bottom plates, 5.68 x 47.68 um fed from both ends (8.4 sq x 0.047 =
* 0.39 ohm, a twelfth of it for a load spread along it: 0.03 ohm); bank Q counts them
Rbstrap bp bps 0.22
Xbprobe bps tune2 tune1 tune0 vddp 0 lna_bank
.control
set wr_singlescale
set wr_vecnames
op
let vddv = v(vsup)
echo "ac: supply $&vddv V"
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let vt2 = $b2 * vddv
      let vt1 = $b1 * vddv
      let vt0 = $b0 * vddv
      alter vtune2 dc = $&vt2
      alter vtune1 dc = $&vt1
      alter vtune0 dc = $&vt0
      alter @vsrc[acmag] = 2
      alter @itank[acmag] = 0
      alter @vbp[acmag] = 0
      ac lin 451 2.0e9 2.9e9
      let gd = v(outp) - v(outn)
      wrdata ac_main_{$b2}{$b1}{$b0}.txt gd v(ant) v(outp) v(outn) v(vdd) v(xlna.tank)
      alter @vsrc[acmag] = 0
      alter @itank[acmag] = 1
      alter @vbp[acmag] = 1
      ac lin 801 1.8e9 3.4e9
      let ybank = -i(vbp)
      wrdata ac_tank_{$b2}{$b1}{$b0}.txt v(xlna.tank) ybank
      setplot op1
    end
  end
end
* code 0 once more, after the other seven: it must repeat its first sweep exactly
alter vtune2 dc = 0
alter vtune1 dc = 0
alter vtune0 dc = 0
alter @vsrc[acmag] = 2
alter @itank[acmag] = 0
alter @vbp[acmag] = 0
ac lin 451 2.0e9 2.9e9
let gd = v(outp) - v(outn)
wrdata ac_repeat_000.txt gd v(ant) v(outp) v(outn) v(vdd)
.endc
.end
