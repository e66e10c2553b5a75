* lna -- the receive front end's top level: the core, the TR switch and the three coils.
* Ports: ant outp outn tune2 tune1 tune0 tx iref vdd vss. The coils are lumped models outside
* the core (the specification: Lg and Ls Q = 30, Ld Q = 10 at 2.44 GHz, spice/coil.spice).
* Series resistance of the input loop that no netlist carries (design review B3, plan review P5):
* the kit's MOS models have no gate resistance and the core's extraction is capacitance only, so
* M1's gate poly stands here, in series between the g net and the core's g pin, from its drawn
* geometry.
.subckt lna ant outp outn tune2 tune1 tune0 tx iref vdd vss
xsw ant lg g tx vdd vss lna_trsw
xlg lg g coil l=11.3n q=30
* M1's gate poly: 40 fingers of 5 um at L = 0.15 um, each contacted at both ends (layout/lna_core.py);
* poly 48.2 ohm/sq (kit), a distributed line fed from both ends gives R/12:
* 48.2 x (5 / 0.15) / 12 / 40 fingers = 3.35 ohm (0.07 of F-1 over a 50 ohm source)
Rgpoly g gm1 3.35
xcore gm1 s tank outp outn tune2 tune1 tune0 tx iref vdd vss lna_core
xls s vss coil l=0.6n q=30
xld tank vdd coil l=3.7n q=10
.ends lna
