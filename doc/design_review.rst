Design review: cases of the second review of the plan
=====================================================

The second review read the plan and the specification; it simulated nothing. Each case below
held for the plan as written, and each is now a row of the project's own configuration or a
test of its measurements. The first review's findings (R1 to R14) and the runs that show them
handled are in the project's review table (docs/design-review.md).

Case 1: the stability bench counted its terminations as part of the amplifier
-----------------------------------------------------------------------------

The plan's stab bench drives current into the antenna node and the output pair with the
fixture in place, so the 50 ohm source and the 60 ohm load sit inside the measured two-port.
A negative input conductance smaller than 20 mS (say -10 mS) is then hidden: the bench sees
+10 mS and mu above 1, while an antenna that is high-impedance at that frequency would let the
LNA oscillate. The same holds at the output against the 60 ohm load.

Handled: ``benches/post.py stab`` turns the measured Z into Y and takes off the fixture's
terminations (1/50 S at the antenna; 1/60 S and the two 100 fF wires, 50 fF differentially, at
the output) before it forms S and Rollett's mu. The test ``Stability`` in tests/test_meas.py
feeds a -10 mS input (and, separately, a negative output conductance) and requires mu < 1;
read with the terminations left in, the same data give mu > 1, which is the fault the case
describes.

Case 2: "alterparam then reset" put each tune code on its own mismatch draw
---------------------------------------------------------------------------

The plan allowed the code loop to use alterparam and reset. A reset re-reads the circuit, and
the kit's mismatch terms may be drawn again, so one seeded run could simulate eight dies, one
per code: gain_mismatch would pick the best code across dies and step_mismatch would subtract
peaks of different dies.

Handled: every bench steps the codes with ``alter`` on the tune pins' sources and never resets
(benches/ac.sp, benches/bestcode.inc, benches/stab.sp). The ac bench runs code 0 again after
the other seven and ``benches/post.py ac`` voids the run unless that sweep repeats the first
one exactly, so a loop that redraws the die cannot pass unseen.
