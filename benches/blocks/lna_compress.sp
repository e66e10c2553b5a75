* lna_compress -- the compression budget (design review D1, plan step 6): which stage of the whole
* LNA compresses first at 2.44 GHz, best tune code. The p1db bench's stepped tone, carried on past
* the P1dB: the antenna tone steps from -40 to -5 dBm of available power in 1 dB steps of 10 ns
* (36 steps, 360 ns), each step's level reached by a 1 ns ramp (in dB) from the one before, the
* first from zero; dBm = Vemf_rms^2 / 200 ohm, so the EMF peak is 0.632456 V x 10^(P/20).
* It writes, for benches/post.py compress, the incident voltage (EMF / 2, the bench's own source),
* the tank (v(xlna.tank): lna_core's tank port, which the schematic names by lna's net), the s2d
* pair's drains' difference (d2 - d1: in phase with the tank) and outp - outn. Stages: 1 incident
* to tank (M1, the cascode and the tank), 2 tank to drains (the s2d pair), 3 drains to output
* (the followers into the 60 ohm load). The tank is read against ground: the on-chip vdd that
* the pair's second gate rides on carries about 2% of the tank (lna_s2d.spice), the same share at
* every step, so it moves the pair's gain, not its compression.
* It probes nets inside lna_core, so it runs on the schematic (compress in signoff/lna.toml):
*   signoff sim signoff/lna.toml compress --schematic --corner C --samples 0 --out build/signoff/cmp-C
.include spice/lna_core.spice
.include spice/lna.spice
.include spice/coil.spice
Vsup vsup 0 {vdd}
Vsrc emf emf_t dc 0 ac 2
Bsig emf_t 0 v = v(env) * sin(6.283185307179586 * 2.44e9 * time)
Benv env 0 v = 0.632456 * pow(10, (-40 + min(35, max(0, floor(time / 10n) - 1 + min(1, (time - 10n * floor(time / 10n)) / 1n)))) / 20) * min(1, time / 1n)
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bestcode.inc
* v(vsup) for bestcode.inc's supply (docs/notes/lgsettle-first-run.md); the rest are the four
* signals, and only the nets that the output stage's rebuild keeps (tank, d1, d2, outp, outn)
.save v(emf) v(vsup) v(xlna.tank) v(xlna.xcore.xs2d.d1) v(xlna.xcore.xs2d.d2) v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran 25.6148e-12 360n 0 25.6148e-12
let vinc = v(emf) / 2
let vtank = v(xlna.tank)
let vdr = v(xlna.xcore.xs2d.d2) - v(xlna.xcore.xs2d.d1)
let vd = v(outp) - v(outn)
linearize vinc vtank vdr vd
wrdata compress.txt vinc vtank vdr vd
.endc
.end
