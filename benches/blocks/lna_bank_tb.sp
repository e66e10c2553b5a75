* lna_bank_tb -- the switched MIM bank alone, seen from the tank, at 2.44 GHz, all 8 codes.
* Prints per code K: cbank_cK_ff (Im(Y)/omega), qbank_cK (Im(Y)/Re(Y)), idd_cK_na (DC from
* vdd, from op), itank_cK_na (DC into the tank pin); per bit K: ratio_bK (C of the bit's branch
* on over off, from its drain voltage: Y_branch = jw Cmim (v(tank) - v(d)), so Cmim cancels);
* step_min_ff, step_max_ff (C at code k+1 minus code k), qbank_min.
* Conditions: tt, 27 C, 1.8 V (ss / ff: change the .lib section, .temp and vsup; tune high = v(vdd)).
* Run from the repository root: ngspice -b benches/blocks/lna_bank_tb.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vsup=1.8
.include spice/lna_bank.spice

* fixture: supply, the tank at DC = vdd (Ld ties it there) with a 1 V AC drive, tune pins
* from DC sources through 1 kohm
Vdd vdd 0 {vsup}
Vtank tank 0 dc {vsup} ac 1
Vt0 t0s 0 0
Vt1 t1s 0 0
Vt2 t2s 0 0
Rt0 t0s tune0 1k
Rt1 t1s tune1 1k
Rt2 t2s tune2 1k
Xbank tank tune2 tune1 tune0 vdd 0 lna_bank

.control
set num_threads=1
let w = 2*pi*2.44e9
let vs = vector(1)
let cb = vector(8)
let idv = vector(8)
let itv = vector(8)
let qb = vector(8)
let vd_off = vector(3)
let vd_on = vector(3)
let k = 0
* vectors above live in the const plot and outlast each analysis; tune high = v(vdd)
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
let r = vd_on/vd_off
let r0 = r[0]
let r1 = r[1]
let r2 = r[2]
echo "ratio_b0 = $&r0"
echo "ratio_b1 = $&r1"
echo "ratio_b2 = $&r2"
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
let qmin = vecmin(qb)
echo "step_min_ff = $&smin"
echo "step_max_ff = $&smax"
echo "qbank_min = $&qmin"
.endc
.end
