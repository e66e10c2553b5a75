* lna -- the receive front end's top level: the core, the TR switch and the three coils.
* Ports: ant outp outn tune2 tune1 tune0 tx iref vdd vss. The coils are lumped models outside
* the core (the specification: Lg and Ls Q = 30, Ld Q = 10 at 2.44 GHz, spice/coil.spice).
.subckt lna ant outp outn tune2 tune1 tune0 tx iref vdd vss
xsw ant lg g tx vdd vss lna_trsw
xlg lg g coil l=11.3n q=30
xls s vss coil l=0.6n q=30
xld tank vdd coil l=3.7n q=10
xcore g s tank outp outn tune2 tune1 tune0 tx iref vdd vss lna_core
.ends lna
