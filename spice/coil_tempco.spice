* coil (tempco variant) -- the lumped coil of spice/coil.spice with its metal's temperature
* coefficient, for the one-off sensitivity run outside CI (benches/crossings/lna_tempco.toml,
* `make coil-tempco`); no sign-off run reads this file. Ports and parameters as coil.spice.
* Its header include stands before the deck, so ngspice keeps this definition and ignores the
* deck's own (it logs "redefinition of .subckt coil, ignored"; make coil-tempco checks that line).
.subckt coil a b l=1n q=10
L1 a m {l}                                     ; the coil's inductance, as coil.spice
R1 m b {2*3.14159265*2.44e9*l/q} tc1=0.0039    ; Q at 2.44 GHz, 27 C (tnom); the metal's +0.39 %/K (plan): x1.226 at 85 C, x0.739 at -40 C
.ends coil
