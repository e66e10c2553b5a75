* lna_s2d block bench -- lna_bias feeding lna_s2d, driven from a tank as the LNA's: balance, gain,
* noise, compression and power-up of the single-to-differential stage and its followers.
* Corner, models, temperature and {vdd} from signoff:
*   signoff sim signoff/lna.toml blk_lna_s2d --corner C --samples 0 --schematic
* Fixture: supply from {vdd} through 1 nH and 0.5 ohm to the blocks' vdd, which carries lna_core's
* decoupling (50.4 pF MIM and the 25 pF / 3.4 ohm snubber); 50 uA into iref from a source hung from
* the supply, 1 Mohm and 1 pF across it; tx at 0 V through 1 kohm; lna_cascode's loads on vg and vcas
* (100 kohm to 0.3 pF, 0.15 pF). The tank is the LNA's at code 3: Ld 3.7 nH (Q 10 at 2.44 GHz, its
* resistor noiseless here so that the noise is the stage's) from tank to vdd, 1.05 pF of MIM to vss,
* driven by a current source in M1's cascode's place. Its RF current returns through the decap, so
* vdd ripples as in the LNA (vdd_over_tank). A 0 V source reads the stage's input current. Load: 60 ohm
* between outp and outn (noiseless, the mixer's) and 100 fF from each to ground; lna_core's wire
* estimates on the pins. Every figure is referred to v(tank).
.include spice/coil.spice
.options klu=0
Vsup vsup 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
Lbond vsup vdd_b 1n
Rbond vdd_b vdd 0.5
XCD vdd 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
XCSN vdd snb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14
XRSN snb 0 0 sky130_fd_pr__res_high_po w=5.73 l=0.5 m=30
Iref vsup iref 50u
Rref vsup iref 1Meg
Cref vsup iref 1p
Vtx tx_s 0 dc 0
Rtx tx_s tx 1k
Rvg vg g1m 100k
Cg1m g1m 0 0.3p
Ccas vcas 0 0.15p
* the tank: Ld as coil.spice's with a noiseless resistor, the MIM, the drive and the input-current probe
Ld tank ld_m 3.7n
Rld ld_m vdd {2*3.14159265*2.44e9*3.7e-9/10} noisy=0
XCTK tank 0 sky130_fd_pr__cap_mim_m3_1 w=22.6 l=22.6
Itank 0 tank dc 0 ac 1 sin(0 0 2.44e9)
Vin tank tank_s dc 0
XB iref tx vg vcas vcm vtail vtailc vsf vdd 0 lna_bias
XS tank_s outp outn vcm vtail vtailc vsf vdd 0 lna_s2d
Rload outp outn 60 noisy=0
Cloadp outp 0 100f
Cloadn outn 0 100f
Cw_tank tank_s 0 40f
Cw_outp outp 0 20f
Cw_outn outn 0 20f
Cw_vg vg 0 10f
Cw_vcas vcas 0 10f
Cw_vcm vcm 0 10f
Cw_vtail vtail 0 10f
Cw_vtailc vtailc 0 10f
Cw_vsf vsf 0 10f
Cw_iref iref 0 10f
.control
* --- operating point: currents against the ledger (tail 3.5 mA, sinks 1.56 mA), headroom (R5)
op
let vddv = v(vsup)
set vdds = "$&vddv"
let i_tail = 1e3*@m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
let i_sink1 = 1e3*@m.xs.xms1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_sink2 = 1e3*@m.xs.xms2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_pair1 = 1e3*@m.xs.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_pair2 = 1e3*@m.xs.xm2.msky130_fd_pr__nfet_01v8_lvt[id]
let m_tail = @m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_tailc = @m.xs.xmtc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xmtc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_s1 = @m.xs.xms1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xms1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_s2 = @m.xs.xms2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xms2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_sink = min(m_s1, m_s2)
let m_p1 = @m.xs.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_p2 = @m.xs.xm2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_pair = min(m_p1, m_p2)
let t_v = v(xs.t)
let vl_v = v(xs.vl)
let out_v = v(outp)
let vcm_v = v(vcm)
echo "i_tail_ma = $&i_tail"
echo "i_sink1_ma = $&i_sink1"
echo "i_sink2_ma = $&i_sink2"
echo "i_pair1_ma = $&i_pair1"
echo "i_pair2_ma = $&i_pair2"
echo "tail_vds_margin_v = $&m_tail"
echo "tailc_vds_margin_v = $&m_tailc"
echo "sink_vds_margin_v = $&m_sink"
echo "pair_vds_margin_v = $&m_pair"
echo "tail_node_v = $&t_v"
echo "load_supply_v = $&vl_v"
echo "vcm_v = $&vcm_v"
echo "out_dc_v = $&out_v"
* --- small signal at 2.44 GHz: gain and balance over the tank, input admittance, supply ripple
ac lin 1 2.44e9 2.44e9
let vt = v(tank)
let vd = v(outp) - v(outn)
let gain = db(vd/vt)
let gpair = db((v(xs.d2) - v(xs.d1))/vt)
let imb_db = db(v(outp)) - db(v(outn))
let imb_deg = 180/pi*cph(v(outp)/(-v(outn)))
let cmdm = mag((v(outp) + v(outn))/vd)
let yin = i(vin)/vt
let cin = 1e15*imag(yin)/(2*pi*2.44e9)
let rin = 1e-3/real(yin)
let rip = mag(v(vdd)/vt)
let ztank = mag(vt)
echo "gain_db = $&gain"
echo "gain_pair_db = $&gpair"
echo "imbalance_db = $&imb_db"
echo "imbalance_deg = $&imb_deg"
echo "out_cm_over_dm = $&cmdm"
echo "cin_ff = $&cin"
echo "rin_kohm = $&rin"
echo "vdd_over_tank = $&rip"
set ztv = "$&ztank"
* --- noise at 2.44 GHz, referred to the tank voltage (input current noise times |Z| of the tank)
noise v(outp,outn) itank lin 1 2.44e9 2.44e9
setplot noise1
let vn = 1e9*inoise_spectrum*$ztv
echo "vn_in_nv_rthz = $&vn"
* --- compression: tank tones of 0.01, 0.36 and 0.45 V peak, 24 periods (409.84 ps) ending at 20 ns
save tank outp outn @m.xs.xmf1.msky130_fd_pr__nfet_01v8[id]
foreach a 0.01 0.36 0.45
  let ia = $a/$ztv
  alter @itank[sin] = [ 0 $&ia 2.44e9 ]
  tran 10.246p 20n 10.1639n
  linearize tank outp outn @m.xs.xmf1.msky130_fd_pr__nfet_01v8[id]
  let ph = 2*pi*2.44e9*time
  let npt = length(time) - 1
  let vdt = v(outp) - v(outn)
  let vtk = v(tank)
  let ds = mean(vdt[0,npt-1]*sin(ph[0,npt-1]))
  let dc = mean(vdt[0,npt-1]*cos(ph[0,npt-1]))
  let ts = mean(vtk[0,npt-1]*sin(ph[0,npt-1]))
  let tc = mean(vtk[0,npt-1]*cos(ph[0,npt-1]))
  let amp = 2*sqrt(ds^2 + dc^2)
  let tamp = 2*sqrt(ts^2 + tc^2)
  let gtr = db(amp/tamp)
  let idf = @m.xs.xmf1.msky130_fd_pr__nfet_01v8[id]
  let isig = (vecmax(idf) - vecmin(idf))/2/mean(idf)
  if $a = 0.01
    set g0 = "$&gtr"
  end
  let cdb = $g0 - gtr
  echo "tank_amp_v_a$a = $&tamp"
  echo "tran_gain_db_a$a = $&gtr"
  echo "compression_db_a$a = $&cdb"
  echo "follower_isig_ratio_a$a = $&isig"
end
* --- power-up: the supply ramps from 0 to vdd in 20 ns with no tone (R12); settle_ns is the last
* time outp, outn or their difference is more than 2 mV from its mean over the last 20 ns
alter @itank[sin] = [ 0 0 2.44e9 ]
alter @vsup[pwl] = [ 0 0 20n $vdds ]
alter vsup dc = 0
save outp outn vcm xs.g1 xs.g2
tran 0.1n 400n
linearize outp outn vcm xs.g1 xs.g2
let n = length(time)
let lo = n - 201
let hi = n - 1
let ts = 0
let vdif = v(outp) - v(outn)
foreach w v(outp) v(outn) vdif
  let wv = $w
  let fin = mean(wv[lo,hi])
  let bad = abs(wv - fin) gt 2m
  let tl = vecmax(bad*time)
  if tl > ts
    let ts = tl
  end
end
let settle = 1e9*ts
echo "settle_ns = $&settle"
let g12 = 1e3*vecmax(abs(v(xs.g1) - v(xs.g2)))
echo "gate_diff_max_mv = $&g12"
.endc
.end
