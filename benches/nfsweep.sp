* nfsweep -- noise figure against frequency, 2.30-2.60 GHz, at the best tune code (the datasheet's
* NF curve). No row uses it: the nf row is the noise bench's single point at 2.44 GHz.
* Conditions: the sign-off corner. Method as the noise bench's (architecture, "Benches"; design
* review R6): the antenna source resistor is noiseless (noisy=0 in the fixture), .noise refers the
* output noise to the source's EMF, and the reader (tools/datasheet_plots.py, lnameas.nf_db) adds
* the 290 K noise of 50 ohm: nf = 10 log10(1 + inoise^2 / (4 k 290 K 50 ohm)). KLU breaks .noise:
* Sparse is used. 31 points in 10 MHz steps, so 2.44 GHz is a point of the sweep. Writes
* nfsweep.txt (frequency, inoise_spectrum and onoise_spectrum, V/rtHz) and nfsweep_code.txt
* (the code); prints best_code, the one figure signoff needs to see a run.
.include spice/lna_core.spice
.include spice/lna_trsw.spice
.include spice/lna.spice
.include spice/coil.spice
.options klu=0
Vsup vsup 0 {vdd}
Vsrc emf 0 dc 0 ac 2
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/bestcode.inc
.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsrc lin 31 2.30e9 2.60e9
* .noise leaves two plots: its spectra, then its totals (the current one)
setplot previous
wrdata nfsweep.txt inoise_spectrum onoise_spectrum
print const.bestk > nfsweep_code.txt
echo "best_code = $&const.bestk"
.endc
.end
