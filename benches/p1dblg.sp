* p1dblg -- input 1 dB compression in low gain (lowgain high) at 2.44 GHz, best tune code (the
* high-gain one, from bestcode.inc, before lowgain is raised), from a stepped transient: the
* p1db bench's stimulus and file, so benches/post.py p1db reads it and the model's fit reads its
* steps as p1db's. Conditions: the sign-off corner (the row lg_p1db is set at tt). The antenna tone steps from -40 to
* -10 dBm of available power in 1 dB steps of 10 ns, each step's level reached by a 1 ns ramp
* (in dB) from the one before, the first from zero. dBm = Vemf_rms^2 / 200 ohm, so the EMF
* peak is 0.632456 V x 10^(P/20). benches/post.py p1db takes the output's 2.44 GHz amplitude
* over the last 5 ns of each step, the gain over the incident voltage (EMF / 2), and prints
* ip1db_dbm (1 dB below the mean of the first three steps) and gain_ss_db.
.include spice/lna_core.spice
.include spice/lna.spice
.include spice/coil.spice
Vsup vsup 0 {vdd}
Vsrc emf emf_t dc 0 ac 2
Bsig emf_t 0 v = v(env) * sin(6.283185307179586 * 2.44e9 * time)
Benv env 0 v = 0.632456 * pow(10, (-40 + min(30, max(0, floor(time / 10n) - 1 + min(1, (time - 10n * floor(time / 10n)) / 1n)))) / 20) * min(1, time / 1n)
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bestcode.inc
* low gain from here on: lowgain high (the fixture's source through its 1 kohm)
.control
alter vlowgain dc = $&const.vddv
.endc
.save v(outp) v(outn) v(vsup)
.control
set wr_singlescale
set wr_vecnames
tran 25.6148e-12 310n 0 25.6148e-12
let vd = v(outp) - v(outn)
linearize vd
wrdata p1db.txt vd
.endc
.end
