* noiselg -- noise figure in low gain (lowgain high) at 2.44 GHz, at the best tune code (the
* high-gain one, from bestcode.inc, before lowgain is raised); the noise bench otherwise.
* Conditions: the sign-off corner. Method (architecture, "Benches"; design review R6): the
* antenna source resistor is noiseless (noisy=0 in the fixture); .noise refers the output
* noise to the source's EMF; benches/post.py noise adds the 290 K noise of 50 ohm itself:
* nf = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)). KLU breaks .noise: Sparse is used.
* The per-generator densities (ptspersum = 1) go to noise_all.txt for the shares.
.include spice/lna_core.spice
.include spice/lna_trsw.spice
.include spice/lna.spice
.include spice/coil.spice
.options klu=0
Vsup vsup 0 {vdd}
Vsrc emf 0 dc 0 ac 2
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bestcode.inc
* low gain from here on: lowgain high (the fixture's source through its 1 kohm)
.control
alter vlowgain dc = $&const.vddv
.endc
.control
noise v(outp,outn) vsrc lin 1 2.44e9 2.44e9 1
print all > noise_all.txt
.endc
.end
