* lna_input_ss -- S11 and gain of lna_trsw + lna_cascode at the slow corner: ss models, 1.62 V, 85 C (res and cap at their nominal in this .lib section).
* The fixture is lna_input_tb.sp's (same coils, bench tank capacitor, vg replica at 175 uA, vcas = vdd),
* held at its tt values: what moves is the kit's devices and MIMs, supply and temperature.
* Run from the repository root: ngspice -b benches/blocks/lna_input_ss.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.include spice/coil.spice
.include spice/lna_trsw.spice
.include spice/lna_cascode.spice
.temp 85
.param vsup=1.62 lgv=11.3n lsv=0.6n ctank=1.098p
Vdd vdd 0 {vsup}
Vs src 0 dc 0 ac 2
Rs src ant 50 noisy=0
Xsw ant lg g tx vdd 0 lna_trsw
XLg lg g coil l={lgv} q=30
Xc g s tank vg vcas vdd 0 lna_cascode
XLs s 0 coil l={lsv} q=30
XLd tank vdd coil l=3.7n q=10
* bench stand-in for the bank and the s2d input (tt value, not moved with the corner)
Ct tank 0 {ctank}
Ig vdd vg 175u
XMr vg vg 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
Cvg vg 0 10p
Vcas vcas 0 {vsup}
Vtxs tx 0 0
.control
set num_threads=1
op
let id1_ma = @m.xc.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e3
let vd1_v = v(xc.d1)
echo "id_m1_ma = $&id1_ma"
echo "vd1_v = $&vd1_v"
ac lin 451 2.0g 2.9g
let s11db = db(v(ant) - 1)
let zin = v(ant) / ((2 - v(ant)) / 50)
let zinr = real(zin)
let zini = imag(zin)
let gtank = vdb(tank)
meas ac s11_db max s11db from=2.40g to=2.48g
meas ac zin_re_ohm find zinr at=2.44g
meas ac zin_im_ohm find zini at=2.44g
meas ac gain_db find gtank at=2.44g
meas ac gpk max gtank
let gtank1 = gtank - gpk + 1
meas ac f1 when gtank1=0 rise=1
meas ac f2 when gtank1=0 fall=1
let fpk_ghz = (f1 + f2)/2e9
echo "fpk_ghz = $&fpk_ghz"  $ mid-point of the -1 dB points
.endc
.end
