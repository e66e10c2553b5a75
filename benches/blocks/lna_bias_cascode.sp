* lna_bias_cascode -- lna_bias driving lna_cascode (as it stands in spice/) at DC: M1's current from
* vg, M1's Vds against Vdsat from vcas, and vcas in tx. Coils: Ls 0.6 nH (Q 30) to vss, Ld 3.7 nH
* (Q 10) to vdd; g is left on its 110 kohm from vg (Lg and the switch carry no DC in rx).
* Corner by the .lib section, .temp and vsup: tt here; run the others by editing those three lines.
* Run from the repository root: ngspice -b benches/blocks/lna_bias_cascode.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include spice/coil.spice
.include spice/lna_bias.spice
.include spice/lna_cascode.spice
.temp 27
.param vsup=1.8
Vsup vdd 0 {vsup}
Iref vdd iref 50u
Rref vdd iref 1meg
Cref vdd iref 1p
Vtx txs 0 0
Rtx txs tx 1k
XB iref tx vg vcas vcm vtail vtailc vsf vdd 0 lna_bias
XC g s tank vg vcas vdd 0 lna_cascode
XLS s 0 coil l=0.6n q=30
XLD tank vdd coil l=3.7n q=10
.control
op
let i_m1 = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let m_m1 = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let vds_m1 = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]
let vrep = @m.xb.xmr1.msky130_fd_pr__nfet_01v8_lvt[vds]
let hr = v(vdd) - v(iref)
let vgv = v(vg)
let vcasv = v(vcas)
echo "i_m1_a = $&i_m1"
echo "m1_vds_v = $&vds_m1"
echo "m1_vds_minus_vdsat_v = $&m_m1"
echo "m1rep_vds_v = $&vrep"
echo "vg_v = $&vgv"
echo "vcas_v = $&vcasv"
echo "iref_headroom_v = $&hr"
alter Vtx dc=1.8
op
let i_m1 = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let vcasv = v(vcas)
echo "vcas_tx_v = $&vcasv"
echo "i_m1_tx_a = $&i_m1"
.endc
.end
