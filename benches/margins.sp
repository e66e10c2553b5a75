* margins -- operating point of the LNA's devices at the sign-off corner, receive mode, code 0:
* the currents of the power ledger and each current source's Vds less its Vdsat (design review
* R5: the s2d tail, its cascode and the follower sinks; M1 and the cascodes).
* It probes devices by their schematic names, which the extracted core does not keep, so it runs
* on the schematic only (plan review P2):
*   signoff sim signoff/lna.toml margins --schematic --corner C
.include spice/lna_core.spice
.include spice/lna.spice
.include spice/coil.spice
Vsup vsup 0 {vdd}
Vsrc emf 0 dc 0 ac 2
.include $ROOT/benches/fixture.inc
.control
op
let vsupply = v(vsup)
let isupply_ma = -i(vsup) * 1e3
let id_m1_ma = @m.xlna.xcore.xcas.xm1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
* the tank's current: both tank cascode groups, XM2A (always on) and XM2B (on in high gain,
* the mode this bench runs in); the steering groups XM3A and XM3B carry the rest to vdd
let id_tank_ma = (@m.xlna.xcore.xcas.xm2a.msky130_fd_pr__nfet_01v8_lvt[id] + @m.xlna.xcore.xcas.xm2b.msky130_fd_pr__nfet_01v8_lvt[id]) * 1e3
let id_tail_ma = @m.xlna.xcore.xs2d.xmt.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let id_sink1_ma = @m.xlna.xcore.xs2d.xms1.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let id_sink2_ma = @m.xlna.xcore.xs2d.xms2.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let m1 = @m.xlna.xcore.xcas.xm1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlna.xcore.xcas.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mt = @m.xlna.xcore.xs2d.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlna.xcore.xs2d.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let mtc = @m.xlna.xcore.xs2d.xmtc.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlna.xcore.xs2d.xmtc.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ms1 = @m.xlna.xcore.xs2d.xms1.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlna.xcore.xs2d.xms1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let ms2 = @m.xlna.xcore.xs2d.xms2.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xlna.xcore.xs2d.xms2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let msink = min(ms1, ms2)
echo "isupply_ma = $&isupply_ma"
echo "id_m1_ma = $&id_m1_ma"
echo "id_tank_ma = $&id_tank_ma"
echo "id_tail_ma = $&id_tail_ma"
echo "id_sink1_ma = $&id_sink1_ma"
echo "id_sink2_ma = $&id_sink2_ma"
echo "vds_margin_m1_v = $&m1"
echo "vds_margin_tail_v = $&mt"
echo "vds_margin_tailc_v = $&mtc"
echo "vds_margin_sink_v = $&msink"
.endc
.end
