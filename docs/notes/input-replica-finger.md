# lna_cascode bench: a one-finger replica biased M1 53% high

What failed: a diode-connected single 5 um lvt finger at 3.5 mA / 64 set vg = 0.674 V and M1
(64 fingers) drew 5.35 mA instead of 3.5 mA (block bench, tt, op).

Cause: in the kit's model a device with nf = 1 carries 13% less current a finger than the same
finger inside nf >= 2 (54.7 uA against 62.8 uA at equal Vgs and Vds, op run); and M1's drain sat
0.3 V above the diode's (gds / gm about 7%).

Fix in the bench: the replica is 2 fingers (10 um, nf = 2) at 2/40 of 3.5 mA, and vcas puts M1's
drain near vg (0.75 V against 0.70 V at tt: M1 3.63 mA). lna_bias needs the same: a replica of at
least 2 fingers, and a vcas that tracks vg + Vgs(cascode); with vcas = vdd, M1 draws 3.1 mA at ss
(1.62 V, 85 C) and 5.2 mA at ff (1.98 V, -40 C).
