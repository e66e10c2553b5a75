# lna_cascode bench: a one-finger replica biased M1 53% high

What failed: a diode-connected single 5 um lvt finger at 3.5 mA / 64 set vg = 0.674 V and M1
(64 fingers) drew 5.35 mA instead of 3.5 mA (block bench, plain `ngspice -b`, tt, op).

Cause (corrected for design review B1): the block benches then ran without the kit's start-up
setting `set ngbehavior=hsa`, under which ngspice bins a multi-finger device by its total width.
Without it, nf >= 2 takes the model bin of the whole width and carries about 10% more current a
finger than nf = 1. The model itself makes no such difference: a scratch op deck (tt, 27 C,
Vgs 0.72 V, Vds 0.39 V, 5 um fingers at L 0.15) gives 80.5 uA a finger for nf = 1, 2 and 40 with
the kit's setting, and 80.5 / 88.7 / 88.7 uA without it (both run here, plain ngspice, schematic).
The other part of the old error stands: M1's drain sat 0.3 V above the diode's (gds / gm ~ 7%).

Fix: the `.spiceinit` at the project's root now carries the kit's settings, so plain runs from
the root match signoff's; the M1 replica in lna_bias is one 5 um finger at 3.5 mA / 40, its drain
held by a cascode replica on vcas (docs/notes/bias-m1-replica.md). The 2-finger stand-in of the
lna_cascode block bench needs no correction factor either.
