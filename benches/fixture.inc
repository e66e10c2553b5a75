* fixture.inc -- the plan's fixture, shared by every bench (architecture, "Benches").
* The including deck defines the two sources that differ between benches:
*   Vsrc emf 0 ...   the antenna source's EMF (incident voltage = EMF / 2)
*   Vsup vsup 0 ...  the supply, {vdd} (a ramp in the tran bench)
* Antenna: 50 ohm source resistor; noisy=0 so that the noise bench adds the 290 K source
* noise itself (design review R6); it changes nothing in ac or tran.
Rsrc emf ant 50 noisy=0
* Supply: bond wire of 1 nH and 0.5 ohm from the bench supply to the pin.
Lbond vsup vdd_b 1n
Rbond vdd_b vdd 0.5
* Reference: 50 uA hung from the supply, flowing into the iref pin (an NMOS input), with
* 1 Mohm and 1 pF across the source.
Iref vsup iref 50u
Rref vsup iref 1Meg
Cref vsup iref 1p
* Tune code, transmit and gain-mode pins: static DC sources at 0 or vdd through 1 kohm; the
* benches set them with alter (no reset). lowgain is held low: the specification's mode.
Vtune2 tune2_s 0 dc 0
Vtune1 tune1_s 0 dc 0
Vtune0 tune0_s 0 dc 0
Vtx tx_s 0 dc 0
Vlowgain lowgain_s 0 dc 0
Rtune2 tune2_s tune2 1k
Rtune1 tune1_s tune1 1k
Rtune0 tune0_s tune0 1k
Rtx tx_s tx 1k
Rlowgain lowgain_s lowgain 1k
* Load: the mixer's RF port, 60 ohm differential, and 100 fF of its wiring on each side.
* The port's own noise is the mixer's, counted in the mixer's noise figure (Friis), so the
* load resistor is noiseless here; it loads the LNA in every bench as the mixer does.
Rload outp outn 60 noisy=0
Cloadp outp 0 100f
Cloadn outn 0 100f
* The IP.
Xlna ant outp outn tune2 tune1 tune0 tx lowgain iref vdd 0 lna
