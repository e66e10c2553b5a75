* lna_s2d_ramp -- lna_bias feeding lna_s2d at tt: supply ramp 0 to 1.8 V in 20 ns (R12).
* Fixture: supply through 1 nH and 0.5 ohm with 50 pF at the blocks (lna_core's decap stands there);
* 50 uA into iref from a source hung from vdd with 1 Mohm and 1 pF across it; tx at 0 V through 1 kohm;
* tank from an ideal source at 1.8 V DC (it sits at vdd through Ld), AC 1 V; 60 ohm between outp and
* outn (noiseless: the mixer's noise is not this stage's) and 100 fF from each to ground.
* Runs: a 400 ns transient from 0 V (uic); settle_ns is the last time outp, outn or outp - outn is more
* than 2 mV from its final value (mean of the last 20 ns); vcm_settle_ns the same for vcm and both gates.
* Run from the repository root: ngspice -b benches/blocks/lna_s2d_ramp.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lna_bias.spice
.include spice/lna_s2d.spice
.temp 27
.param vsup=1.8 atone=0.01
.options klu=0
Vsup vsrc 0 pwl(0 0 20n {vsup})
Lsup vsrc vs1 1n
Rsup vs1 vdd 0.5
Cdec vdd 0 50p
Iref vdd iref 50u
Rref vdd iref 1meg
Cref vdd iref 1p
Vtx txs 0 0
Rtx txs tx 1k
* cascode block stand-ins on vg and vcas: 100 kohm to M1's gate (~0.3 pF), cascode gates (~0.15 pF)
Rvg vg g1m 100k
Cg1m g1m 0 0.3p
Ccas vcas 0 0.15p
Vtank tank vdd dc 0
* (the tank follows vdd through Ld during the ramp)

XB iref tx vg vcas vcm vtail vtailc vsf vdd 0 lna_bias
XS tank outp outn vcm vtail vtailc vsf vdd 0 lna_s2d
Rl outp outn 60 noisy=0
Clp outp 0 100f
Cln outn 0 100f
* lna_core.spice's wire estimates on the block pins (outputs 20 fF, bias nets and iref 10 fF)
Cwo1 outp 0 20f
Cwo2 outn 0 20f
Cwb1 vg 0 10f
Cwb2 vcas 0 10f
Cwb3 vcm 0 10f
Cwb4 vtail 0 10f
Cwb5 vtailc 0 10f
Cwb6 vsf 0 10f
Cwb7 iref 0 10f
.control
save outp outn vcm xs.g1 xs.g2 vdd vg vcas vtail vtailc vsf
tran 0.1n 400n uic
linearize outp outn vcm xs.g1 xs.g2
let vdif = v(outp) - v(outn)
let n = length(time)
let nw = 200
let lo = n - nw
let hi = n - 1
let ts = 0
foreach nd outp outn
  let w = v($nd)
  let fin = mean(w[lo,hi])
  let bad = abs(w - fin) gt 2m
  let tl = vecmax(bad*time)
  if tl > ts
    let ts = tl
  end
end
let fin = mean(vdif[lo,hi])
let bad = abs(vdif - fin) gt 2m
let tl = vecmax(bad*time)
if tl > ts
  let ts = tl
end
let settle_ns = 1e9*ts
echo "settle_ns = $&settle_ns"
let ts = 0
foreach nd vcm xs.g1 xs.g2
  let w = v($nd)
  let fin = mean(w[lo,hi])
  let bad = abs(w - fin) gt 2m
  let tl = vecmax(bad*time)
  if tl > ts
    let ts = tl
  end
end
let vcm_settle_ns = 1e9*ts
echo "vcm_settle_ns = $&vcm_settle_ns"
let g12 = v(xs.g1) - v(xs.g2)
let g12max = 1e3*vecmax(abs(g12))
echo "gate_diff_max_mv = $&g12max"
let vo = v(outp)
let vfin = vo[hi]
echo "vout_final_v = $&vfin"
.endc
.end
