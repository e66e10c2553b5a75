* deck_ok -- a test input for tests/test_probes.py (not IP): one probe of every form the benches
* use, each of a real device or net of spice/amp.spice and spice/buf.spice (@m.x1.xm9 in this
* comment is not read).
.include spice/amp.spice
.include $ROOT/benches/fix.inc
Vin in 0 dc 0.6 ac 1
Itap 0 x1.d dc 0 ac 0
.control
op
let id = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id] $ the drain current
let ib = @m.x1.xbuf.xmb.msky130_fd_pr__pfet_01v8[id]
let isup = @vsup[i]
let vd = v(x1.d) - v(x1.xbuf.n1)
noise v(out) vin lin 1 1e6 1e6 1
setplot noise1
let n = "onoise.m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt"^2 + onoise_r.x1.xr1.rbody^2
let n = n + onoise_r.x1.r1^2 + onoise_r.x1.xbuf.rb^2 + onoise_rbond^2 + onoise_spectrum^2
.endc
.end
