* bestcode.inc -- each bench finds the best tune code itself (the specification: benches share
* no results). One ac point at 2.44 GHz for each of the eight codes in receive mode; the code
* with the highest |v(outp) - v(outn)| (incident 1 V) is left on the tune pins. The loop uses
* alter on the pin sources and no reset, so every code is simulated on the same mismatch draw.
* Leaves in the const plot (seen from every later plot): vddv (the supply, V), bestk (the code),
* bestg (its gain, V/V), bb2 bb1 bb0 (its bits).
.control
setplot const
let vddv = 0
let bestk = -1
let bestg = 0
let gmin = 1e30
let bb2 = 0
let bb1 = 0
let bb0 = 0
let vt2 = 0
let vt1 = 0
let vt0 = 0
op
let const.vddv = v(vsup)
foreach b2 0 1
  foreach b1 0 1
    foreach b0 0 1
      let const.vt2 = $b2 * vddv
      let const.vt1 = $b1 * vddv
      let const.vt0 = $b0 * vddv
      alter vtune2 dc = $&vt2
      alter vtune1 dc = $&vt1
      alter vtune0 dc = $&vt0
      ac lin 1 2.44e9 2.44e9
      unlet gk
      let gk = mag(v(outp) - v(outn))
      if gk > bestg
        let const.bestg = gk
        let const.bestk = 4 * $b2 + 2 * $b1 + $b0
        let const.bb2 = $b2
        let const.bb1 = $b1
        let const.bb0 = $b0
      end
      if gk < gmin
        let const.gmin = gk
      end
    end
  end
end
if bestk < 0
  echo "Error: bestcode: no code gave a gain at 2.44 GHz"
end
if bestg <= gmin
  echo "Error: bestcode: all eight codes gave the same gain at 2.44 GHz"
end
let const.vt2 = bb2 * vddv
let const.vt1 = bb1 * vddv
let const.vt0 = bb0 * vddv
alter vtune2 dc = $&vt2
alter vtune1 dc = $&vt1
alter vtune0 dc = $&vt0
echo "bestcode: code $&bestk, gain $&bestg V/V at 2.44 GHz"
.endc
