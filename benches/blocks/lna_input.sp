* lna_input -- block bench of lna_trsw + lna_cascode at the sign-off corner (models, temperature
* and {vdd} from signoff: `signoff sim signoff/lna.toml blk_lna_input --corner C`).
* Measures S11 (worst 2.40-2.48 GHz), Zin and the gain incident -> tank at 2.44 GHz, NF at the tank
* (source resistor noisy=0, nf = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm))) with F-1 split by
* device group, the tank capacitance of the cascode, then in tx mode (tx = vdd, vcas = 0): gain,
* rx - tx, Ztx, and a +10 dBm transient giving v(g) peak and the largest device voltage.
* Bench stand-ins (not IP): the supply {vdd} direct; vg from a diode-connected 2-finger lvt replica
* fed at 2/40 of 3.5 mA; vcas a source (vdd in rx, 0 in tx); Ct = the bank and lna_s2d's input,
* sized with Ld for a tank at 2.44 GHz at tt (it does not move with the corner).
.include spice/coil.spice
.include spice/lna_trsw.spice
.include spice/lna_cascode.spice
.options klu=0
.param rx=1 lgv=11.3n lsv=0.6n ldv=3.7n ctank=1.098p
.csparam lgv={lgv}
.csparam lsv={lsv}
Vdd vdd 0 {vdd}
* antenna: 50 ohm source, EMF AC 2 (incident 1 V); in tran 2 V peak = +10 dBm available
Vs src 0 dc 0 ac 2 sin(0 2 2.44g)
Rs src ant 50 noisy=0
Xsw ant lg g tx vdd 0 lna_trsw
XLg lg g coil l={lgv} q=30
* high gain, the specification's mode: the tank group's gate (ghg) on vcas, the steering group's (glg) at 0
Xc g s tank vg vcas vcas 0 vdd 0 lna_cascode
XLs s 0 coil l={lsv} q=30
XLd tank vdd coil l={ldv} q=10
* bench stand-in for the bank and the s2d input: sized so that the tank peaks at 2.44 GHz
Ct tank 0 {ctank}
* vg stand-in: 2 fingers of M1 (10 um, nf=2) at 2/40 of 3.5 mA, bypassed
Ig vdd vg 175u
XMr vg vg 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Cvg vg 0 10p
Vcas vcas 0 {rx*vdd}
Vtxs txs 0 {(1-rx)*vdd}
Rtx txs tx 1k
* a second lna_cascode, biased alike, whose tank is driven alone: its admittance gives the
* cascode's capacitance at the tank (gate held at AC ground by a bench capacitor)
Xq gq 0 tq vg vcas vcas 0 vdd 0 lna_cascode
Cgq gq 0 10p
Vtq tq 0 dc {vdd} ac 1
.control
op
let id1_ma = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
* the tank cascode's current: its two groups, XM2A (always on) and XM2B (on here, ghg at vcas)
let id2_ma = (@m.xc.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xc.xm2b.msky130_fd_pr__nfet_01v8_lvt[id])*1e3
let vd1_v = v(xc.d1)
let vg_v = v(vg)
echo "id_m1_ma = $&id1_ma"
echo "id_m2_ma = $&id2_ma"
echo "vd1_v = $&vd1_v"
echo "vg_v = $&vg_v"
ac lin 451 2.0g 2.9g
let s11 = v(ant) - 1
let s11db = db(s11)
let zin = v(ant) / ((2 - v(ant)) / 50)
let zinr = real(zin)
let zini = imag(zin)
let gtank = vdb(tank)
let ctq = imag(-i(vtq)) / (2*pi*frequency)
meas ac s11_db max s11db from=2.40g to=2.48g
meas ac zin_re_ohm find zinr at=2.44g
meas ac zin_im_ohm find zini at=2.44g
meas ac gain_db find gtank at=2.44g
meas ac gpk max gtank
let gtank1 = gtank - gpk + 1
meas ac f1 when gtank1=0 rise=1
meas ac f2 when gtank1=0 fall=1
meas ac ctq_f find ctq at=2.44g
let fpk_ghz = (f1 + f2)/2e9
let qin = 2*pi*2.44e9*(lgv + lsv)/(50 + zin_re_ohm)
let ccas_ff = ctq_f*1e15
echo "fpk_ghz = $&fpk_ghz"  $ mid-point of the -1 dB points
echo "q_in = $&qin"
let vtank_m25dbm_v = 0.01778*10^(gain_db/20)
echo "vtank_m25dbm_v = $&vtank_m25dbm_v"  $ tank peak at -25 dBm (incident 17.8 mV peak)
echo "ctank_cascode_ff = $&ccas_ff"
set gain_rx = "$&gain_db"
noise v(tank) vs lin 1 2.44g 2.44g 1
setplot noise1
let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
let fm1 = 10^(nf_db/10) - 1
let tot = onoise_spectrum^2
let n_m1 = "onoise.m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt"^2
* the cascodes: the tank groups and the steering groups, whose channel noise reaches the tank
* alike, as partition noise of M1's current (docs/notes/input-steering-noise.md); XM3B is off here
let n_cas = "onoise.m.xc.xm2a.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise.m.xc.xm2b.msky130_fd_pr__nfet_01v8_lvt"^2
let n_cas = n_cas + "onoise.m.xc.xm3a.msky130_fd_pr__nfet_01v8_lvt"^2 + "onoise.m.xc.xm3b.msky130_fd_pr__nfet_01v8_lvt"^2
let f_m1_cas = fm1*(n_m1 + n_cas)/tot
let f_m1 = fm1*n_m1/tot
let f_rg = fm1*(onoise_r.xc.xrg1.rbody^2 + onoise_r.xc.xrg2.rbody^2 + onoise_r.xc.xrg3.rbody^2 + onoise_r.xc.xrg4.rbody^2)/tot
let f_sw = fm1*"onoise.m.xsw.xsw.msky130_fd_pr__nfet_01v8"^2/tot
let f_lg = fm1*onoise_r.xlg.r1^2/tot
let f_ls = fm1*onoise_r.xls.r1^2/tot
let f_ld = fm1*onoise_r.xld.r1^2/tot
let share = f_m1_cas/fm1
echo "nf_db = $&nf_db"
echo "fm1_total = $&fm1"
echo "fm1_m1_cascode = $&f_m1_cas"
echo "fm1_m1_alone = $&f_m1"
echo "fm1_gate_res = $&f_rg"
echo "fm1_switch = $&f_sw"
echo "fm1_lg = $&f_lg"
echo "fm1_ls = $&f_ls"
echo "fm1_ld = $&f_ld"
echo "m1_cascode_share = $&share"
* transmit mode: tx pin to vdd, vcas to vss
alterparam rx=0
reset
ac lin 1 2.44g 2.44g
let zt = v(ant) / ((2 - v(ant)) / 50)
let gain_tx_db = vdb(tank)
let rx_tx_db = $gain_rx - gain_tx_db
let ztx_re_ohm = real(zt)
let ztx_im_ohm = imag(zt)
echo "gain_tx_db = $&gain_tx_db"
echo "rx_tx_db = $&rx_tx_db"
echo "ztx_re_ohm = $&ztx_re_ohm"
echo "ztx_im_ohm = $&ztx_im_ohm"
save v(ant) v(lg) v(g) v(s) v(tank) v(vcas) v(tx) v(xc.d1) v(xsw.swg) v(xsw.swd) v(xsw.txb) v(vdd)
tran 5p 20n 0 5p
meas tran gmax max v(g) from=10n to=20n
meas tran gmin min v(g) from=10n to=20n
meas tran lgmax max v(lg) from=10n to=20n
let vg_peak_v = max(abs(gmax), abs(gmin))
let vlg_peak_v = lgmax
* every terminal pair of every MOS in the two blocks, over the whole run
let vm = vecmax(abs(v(xc.d1)-v(g)))
let vm = max(vm, vecmax(abs(v(xc.d1)-v(s))))
let vm = max(vm, vecmax(abs(v(g)-v(s))))
let vm = max(vm, vecmax(abs(v(xc.d1))))
let vm = max(vm, vecmax(abs(v(g))))
let vm = max(vm, vecmax(abs(v(tank)-v(vcas))))
let vm = max(vm, vecmax(abs(v(tank)-v(xc.d1))))
let vm = max(vm, vecmax(abs(v(vcas)-v(xc.d1))))
let vm = max(vm, vecmax(abs(v(tank))))
let vm = max(vm, vecmax(abs(v(vdd)-v(vcas))))
let vm = max(vm, vecmax(abs(v(vdd)-v(xc.d1))))
let vm = max(vm, vecmax(abs(v(vdd))))
let vm = max(vm, vecmax(abs(v(g)-v(xsw.swg))))
let vm = max(vm, vecmax(abs(v(xsw.swg))))
let vm = max(vm, vecmax(abs(v(xsw.txb)-v(tx))))
let vm = max(vm, vecmax(abs(v(vdd)-v(xsw.txb))))
let vm = max(vm, vecmax(abs(v(vdd)-v(tx))))
let vm = max(vm, vecmax(abs(v(xsw.swd)-v(xsw.txb))))
let vm = max(vm, vecmax(abs(v(xsw.swd))))
let vm = max(vm, vecmax(abs(v(vdd)-v(xsw.swd))))
let vdev_max_v = vm
let vcs_max_v = vecmax(abs(v(ant)-v(lg)))
echo "vg_peak_v = $&vg_peak_v"
echo "vdev_max_v = $&vdev_max_v"
echo "vlg_peak_v = $&vlg_peak_v"
echo "vmim_series_max_v = $&vcs_max_v"
.endc
.end
