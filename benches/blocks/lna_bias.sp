* lna_bias block bench -- the bias block driving the stages it biases, at DC: lna_bias feeds
* lna_cascode (Ls 0.6 nH to vss, Ld 3.7 nH to vdd, as in lna.spice) and lna_s2d (the mixer's
* 60 ohm and 2 x 100 fF on its outputs). Corner, models, temperature and {vdd} from signoff:
*   signoff sim signoff/lna.toml blk_lna_bias --corner C --samples 0 --schematic
* Fixture as the plan's: supply from {vdd} through 1 nH and 0.5 ohm, 50 uA into iref from a
* source hung from the supply with 1 Mohm and 1 pF across it, tx through 1 kohm (0 V, then vdd).
* Prints the branch currents against the power ledger (M1 3.5 mA, s2d tail 3.5 mA, each follower
* sink 1.56 mA, bias 0.3 mA), each device's Vds - Vdsat where headroom is at stake (design review
* R5), the reference's headroom (R13), and vcas and M1's current in transmit mode (R11).
.include spice/coil.spice
Vsup vsup 0 dc {vdd}
Lbond vsup vdd_b 1n
Rbond vdd_b vdd 0.5
Iref vsup iref 50u
Rref vsup iref 1Meg
Cref vsup iref 1p
Vtx tx_s 0 dc 0
Rtx tx_s tx 1k
XB iref tx vg vcas vcm vtail vtailc vsf vdd 0 lna_bias
* high gain, the specification's mode: the tank group's gate (ghg) on vcas, the steering group's (glg) at 0
XC g s tank vg vcas vcas 0 vdd 0 lna_cascode
XS tank outp outn vcm vtail vtailc vsf vdd 0 lna_s2d
XLS s 0 coil l=0.6n q=30
XLD tank vdd coil l=3.7n q=10
Rload outp outn 60 noisy=0
Cloadp outp 0 100f
Cloadn outn 0 100f
.control
op
let vddv = v(vsup)
let i_m1 = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_tail = @m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
let i_sink1 = @m.xs.xms1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_sink2 = @m.xs.xms2.msky130_fd_pr__nfet_01v8_lvt[id]
let i_pair1 = @m.xs.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let i_sup = -i(vsup)
let i_bias = i_sup - i_m1 - i_tail - i_sink1 - i_sink2
let i_m1_ma = 1e3 * i_m1
let i_tail_ma = 1e3 * i_tail
let i_sink1_ma = 1e3 * i_sink1
let i_sink2_ma = 1e3 * i_sink2
let i_pair1_ma = 1e3 * i_pair1
let i_bias_ma = 1e3 * i_bias
let i_sup_ma = 1e3 * i_sup
echo "i_m1_ma = $&i_m1_ma"
echo "i_tail_ma = $&i_tail_ma"
echo "i_sink1_ma = $&i_sink1_ma"
echo "i_sink2_ma = $&i_sink2_ma"
echo "i_pair1_ma = $&i_pair1_ma"
echo "i_bias_ma = $&i_bias_ma"
echo "i_supply_ma = $&i_sup_ma"
let m_m1 = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_tail = @m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_tailc = @m.xs.xmtc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xmtc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_s1 = @m.xs.xms1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xms1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_s2 = @m.xs.xms2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xms2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let m_sink = min(m_s1, m_s2)
let m_pair = @m.xs.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xs.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr = v(vsup) - v(iref)
let vds_m1 = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vds_rep = @m.xb.xmr1.msky130_fd_pr__nfet_01v8_lvt[vds]
echo "m1_vds_v = $&vds_m1"
echo "m1_replica_vds_v = $&vds_rep"
echo "m1_vds_margin_v = $&m_m1"
let vdsat_tail = @m.xs.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vdsat_tailc = @m.xs.xmtc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "tail_vdsat_v = $&vdsat_tail"
echo "tailc_vdsat_v = $&vdsat_tailc"
echo "tail_vds_margin_v = $&m_tail"
echo "tailc_vds_margin_v = $&m_tailc"
echo "sink_vds_margin_v = $&m_sink"
echo "pair_vds_margin_v = $&m_pair"
echo "iref_headroom_v = $&hr"
let vg_v = v(vg)
let vcas_v = v(vcas)
let vcm_v = v(vcm)
let vtail_v = v(vtail)
let vtailc_v = v(vtailc)
let vsf_v = v(vsf)
let t_v = v(xs.t)
let out_v = v(outp)
echo "vg_v = $&vg_v"
echo "vcas_v = $&vcas_v"
echo "vcm_v = $&vcm_v"
echo "vtail_v = $&vtail_v"
echo "vtailc_v = $&vtailc_v"
echo "vsf_v = $&vsf_v"
echo "tail_node_v = $&t_v"
echo "out_dc_v = $&out_v"
* transmit mode: tx to the supply through 1 kohm; vcas falls to vss and M1's cascodes turn off
alter vtx dc = $&vddv
op
let vcas_tx = v(vcas)
let i_m1_tx = 1e6 * @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
echo "vcas_tx_v = $&vcas_tx"
echo "i_m1_tx_ua = $&i_m1_tx"
.endc
.end
