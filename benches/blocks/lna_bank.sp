* lna_bank -- block bench of the switched MIM bank alone, seen from the tank at 2.44 GHz, all 8
* codes, at the sign-off corner (models, temperature and {vdd} from signoff:
* `signoff sim signoff/lna.toml blk_lna_bank --corner C`). No row reads it.
* Prints per code K: cbank_cK_ff (Im(Y)/omega), qbank_cK (Im(Y)/Re(Y)), idd_cK_na (DC from vdd)
* and itank_cK_na (DC into the tank pin), both from op; per bit K: ratio_bK (the bit's branch C
* on over off, from its drain voltage: Y = jw Cmim (v(tank) - v(d)), so Cmim cancels) and
* cd_bK_ff (the off drain's capacitance to ground, from the same division), with the unit MIM
* cmim_unit_ff; then step_min_ff, step_max_ff (C of code k+1 less code k), span_ff (code 7
* less code 0), qbank_min.
* Fixture: supply {vdd} direct; the tank pin at DC {vdd} (Ld ties it there) with 1 V AC; tune
* pins from DC sources through 1 kohm, high = {vdd}.
.include spice/lna_bank.spice
Vdd vdd 0 {vdd}
Vtank tank 0 dc {vdd} ac 1
Vt0 t0s 0 0
Vt1 t1s 0 0
Vt2 t2s 0 0
Rt0 t0s tune0 1k
Rt1 t1s tune1 1k
Rt2 t2s tune2 1k
Xbank tank tune2 tune1 tune0 vdd 0 lna_bank

.control
let w = 2*pi*2.44e9
let vs = vector(1)
let cb = vector(8)
let qb = vector(8)
let idv = vector(8)
let itv = vector(8)
let vd_off = vector(3)
let vd_on = vector(3)
let k = 0
* vectors above live in the const plot and outlast each analysis
op
let vs[0] = v(vdd)
while k < 8
  let v0 = vs*(k - 2*floor(k/2))
  let v1 = vs*(floor(k/2) - 2*floor(k/4))
  let v2 = vs*floor(k/4)
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  op
  let idv[k] = -i(vdd)*1e9
  let itv[k] = -i(vtank)*1e9
  ac lin 1 2.44e9 2.44e9
  let y = -i(vtank)/v(tank)
  if real(y) <= 0
    echo "Error: code $&k: the bank shows no loss or negative loss"
  end
  let cb[k] = imag(y)/w*1e15
  let qb[k] = imag(y)/real(y)
  if k = 0
    let vd_off[0] = real(1 - v(xbank.d0))
    let vd_off[1] = real(1 - v(xbank.d1))
    let vd_off[2] = real(1 - v(xbank.d2))
  end
  if k = 7
    let vd_on[0] = real(1 - v(xbank.d0))
    let vd_on[1] = real(1 - v(xbank.d1))
    let vd_on[2] = real(1 - v(xbank.d2))
  end
  let c = cb[k]
  let q = qb[k]
  let idd = idv[k]
  let itk = itv[k]
  set kk = "$&k"
  echo "cbank_c{$kk}_ff = $&c"
  echo "qbank_c{$kk} = $&q"
  echo "idd_c{$kk}_na = $&idd"
  echo "itank_c{$kk}_na = $&itk"
  let k = k + 1
end
* on/off ratio of each bit's branch and its off drain capacitance. The MIM carries the share
* 1 - v(d) of the tank's 1 V; off, it divides with the drain's C: 1 - v(d) = Cd / (Cmim + Cd).
* The unit MIM as the bank sees it, cmim_unit_ff, comes from code 7 less code 0:
* cb7 - cb0 = Cu * sum over bits of 2^b (vd_on - vd_off).
let r = vd_on/vd_off
let den = (vd_on[0] - vd_off[0]) + 2*(vd_on[1] - vd_off[1]) + 4*(vd_on[2] - vd_off[2])
let cu = (cb[7] - cb[0])/den
echo "cmim_unit_ff = $&cu"
let b = 0
while b < 3
  let rb = r[b]
  let cdb = 2^b*cu*vd_off[b]/(1 - vd_off[b])
  set bb = "$&b"
  echo "ratio_b{$bb} = $&rb"
  echo "cd_b{$bb}_ff = $&cdb"
  let b = b + 1
end
let st = vector(7)
let j = 0
while j < 7
  let st[j] = cb[j+1] - cb[j]
  if st[j] <= 0
    echo "Error: bank capacitance not monotonic at code $&j"
  end
  let j = j + 1
end
let smin = vecmin(st)
let smax = vecmax(st)
let span = cb[7] - cb[0]
let qmin = vecmin(qb)
echo "step_min_ff = $&smin"
echo "step_max_ff = $&smax"
echo "span_ff = $&span"
echo "qbank_min = $&qmin"
.endc
.end
