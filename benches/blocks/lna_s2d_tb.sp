* lna_s2d_tb -- lna_bias feeding lna_s2d at tt (1.8 V, 27 C).
* Fixture: supply through 1 nH and 0.5 ohm with 50 pF at the blocks (lna_core's decap stands there);
* 50 uA into iref from a source hung from vdd with 1 Mohm and 1 pF across it; tx at 0 V through 1 kohm;
* tank from an ideal source at 1.8 V DC (it sits at vdd through Ld), AC 1 V; 60 ohm between outp and
* outn (noiseless: the mixer's noise is not this stage's) and 100 fF from each to ground.
* Runs: op (currents, margins), ac at 2.44 GHz, noise at 2.44 GHz, two tone-level transients, a supply
* ramp (lna_s2d_ramp.sp), transmit mode (vcas pulled low). Run from the repository root: ngspice -b benches/blocks/lna_s2d_tb.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/lna_bias.spice
.include spice/lna_s2d.spice
.temp 27
.param vsup=1.8 atone=0.01
.options klu=0
Vsup vsrc 0 {vsup}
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
Vtank tank 0 dc 1.8 ac 1 sin(1.8 {atone} 2.44e9)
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
op
* --- operating point: currents (A), margins (V)
let i_xm1 = @m.xs.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xm2 = @m.xs.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xmt = @m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xmf1 = @m.xs.xmf1.msky130_fd_pr__nfet_01v8[id]
let i_xmf2 = @m.xs.xmf2.msky130_fd_pr__nfet_01v8[id]
let i_xms1 = @m.xs.xms1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_xms2 = @m.xs.xms2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_vg = @m.xb.xmr1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_vcas = @m.xb.xmcd.msky130_fd_pr__nfet_01v8_lvt[id]
let i_vcm = @m.xb.xmcm.msky130_fd_pr__nfet_01v8_lvt[id]
let i_vtail = @m.xb.xmtr.msky130_fd_pr__nfet_01v8_lvt[id]
let i_master = @m.xb.xmn1.msky130_fd_pr__nfet_01v8[id]
let i_in = @m.xb.xmn0.msky130_fd_pr__nfet_01v8[id]
let i_bias = i_vg + i_vcas + i_vcm + i_vtail + i_master + i_in
let m_xmt = @m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_xmtc = @m.xs.xmtc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xmtc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_xms1 = @m.xs.xms1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xms1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_xms2 = @m.xs.xms2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xms2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_xm1 = @m.xs.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vds_m1rep = @m.xb.xmr1.msky130_fd_pr__nfet_01v8_lvt[vds]
let m_m1rep = vds_m1rep - @m.xb.xmr1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr = v(vdd) - v(iref)
let isup = -i(Vsup)
let vgv = v(vg)
let vcasv = v(vcas)
let vcmv = v(vcm)
let vtailv = v(vtail)
let vtailcv = v(vtailc)
let vsfv = v(vsf)
let voutv = v(outp)
echo "i_xm1_a = $&i_xm1"
echo "i_xm2_a = $&i_xm2"
echo "i_xmt_a = $&i_xmt"
echo "i_xmf1_a = $&i_xmf1"
echo "i_xmf2_a = $&i_xmf2"
echo "i_xms1_a = $&i_xms1"
echo "i_xms2_a = $&i_xms2"
echo "i_bias_vg_a = $&i_vg"
echo "i_bias_vcas_a = $&i_vcas"
echo "i_bias_vcm_a = $&i_vcm"
echo "i_bias_vtail_a = $&i_vtail"
echo "i_bias_master_a = $&i_master"
echo "i_bias_in_a = $&i_in"
echo "i_bias_total_a = $&i_bias"
echo "isup_a = $&isup"
echo "xmt_vds_minus_vdsat_v = $&m_xmt"
echo "xmtc_vds_minus_vdsat_v = $&m_xmtc"
echo "xms1_vds_minus_vdsat_v = $&m_xms1"
echo "xms2_vds_minus_vdsat_v = $&m_xms2"
echo "xm1_vds_minus_vdsat_v = $&m_xm1"
echo "m1rep_vds_v = $&vds_m1rep"
echo "m1rep_vds_minus_vdsat_v = $&m_m1rep"
echo "iref_headroom_v = $&hr"
echo "vg_v = $&vgv"
echo "vcas_v = $&vcasv"
echo "vcm_v = $&vcmv"
echo "vtail_v = $&vtailv"
echo "vtailc_v = $&vtailcv"
echo "vsf_v = $&vsfv"
echo "vout_dc_v = $&voutv"
* --- small signal at 2.44 GHz: gain, balance, input admittance at the tank
ac lin 1 2.44e9 2.44e9
let vd = v(outp) - v(outn)
let gain_db = db(vd)
let imb_db = db(v(outp)) - db(v(outn))
let imb_deg = 180/pi*(cph(v(outp)) - cph(v(outn))) + 180
let yin = -i(Vtank)
let cin_ff = 1e15*imag(yin)/(2*pi*2.44e9)
let rin_kohm = 1e-3/real(yin)
let gpair_db = db(v(xs.d2) - v(xs.d1))
echo "gain_db = $&gain_db"
echo "gain_pair_db = $&gpair_db"
echo "imbalance_db = $&imb_db"
echo "imbalance_deg = $&imb_deg"
echo "cin_ff = $&cin_ff"
echo "rin_kohm = $&rin_kohm"
* --- noise at 2.44 GHz, referred to the tank
noise v(outp,outn) Vtank lin 1 2.44e9 2.44e9
setplot noise1
let vn_nv = 1e9*inoise_spectrum
echo "vn_in_nv_rthz = $&vn_nv"
* --- compression: 24 periods (T = 409.84 ps) ending at 20 ns, tones of 0.01, 0.36 and 0.45 V peak
save outp outn @m.xs.xmf1.msky130_fd_pr__nfet_01v8[id]
foreach a 0.01 0.36 0.45
  alter @vtank[sin] = [ 1.8 $a 2.44e9 ]
  tran 10.246p 20n 10.1639n
  linearize outp outn @m.xs.xmf1.msky130_fd_pr__nfet_01v8[id]
  let ph = 2*pi*2.44e9*time
  let vdt = v(outp) - v(outn)
  let npt = length(vdt) - 1
  let vs = vdt[0,npt-1]*sin(ph[0,npt-1])
  let vc = vdt[0,npt-1]*cos(ph[0,npt-1])
  let amp = 2*sqrt(mean(vs)^2 + mean(vc)^2)
  let gt_db = db(amp/$a)
  let idf = @m.xs.xmf1.msky130_fd_pr__nfet_01v8[id]
  let isig = (vecmax(idf) - vecmin(idf))/2/mean(idf)
  if $a = 0.01
    set g0 = "$&gt_db"
  end
  let cdb = $g0 - gt_db
  echo "tran_out_amp_v_a$a = $&amp"
  echo "tran_gain_db_a$a = $&gt_db"
  echo "compression_db_a$a = $&cdb"
  echo "follower_isig_ratio_a$a = $&isig"
end
* --- transmit mode: tx to vdd through 1 kohm
save all
alter Vtx dc=1.8
op
let vcas_tx = v(vcas)
let vg_tx = v(vg)
let isup_tx = -i(Vsup)
echo "vcas_tx_v = $&vcas_tx"
echo "vg_tx_v = $&vg_tx"
echo "isup_tx_a = $&isup_tx"
.endc
.end
