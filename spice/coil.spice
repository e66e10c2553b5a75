* coil -- lumped model of an off-core coil (gate, degeneration and load inductors).
* Ports: a b. Parameters: l (henry), q (quality factor at 2.44 GHz).
* The specification states each coil's Q at 2.44 GHz and holds it at every temperature,
* so the loss is one series resistor R = 2 pi 2.44 GHz L / Q with no temperature
* coefficient; it is noisy at the simulation temperature. SKY130 has no inductor device,
* and the coils sit outside the drawn core, so this lumped model is the one they have.
.subckt coil a b l=1n q=10
L1 a m {l}                          ; the coil's inductance
R1 m b {2*3.14159265*2.44e9*l/q}    ; series loss for Q at 2.44 GHz (Lg, Ls: 30; Ld: 10)
.ends coil
