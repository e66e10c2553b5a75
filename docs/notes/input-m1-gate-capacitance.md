# lna_cascode: M1 at 320 um gave too much capacitance at g

What failed: with M1 at 320 um (64 x 5 um) the matched input needed Lg = 7.3 nH and had an input
Q of 1.25 (target 1.5-2, Lg near 10 nH); the capacitance seen at g was 0.68 pF, not the 0.3 pF
planned (block bench, tt, ac at 2.44 GHz).

Cause: the operating-point `cgg` (217 fF at 320 um) leaves out the overlap and fringe charge; an
AC drive of the gate with drain and source held reads 0.38 pF. The narrow cascodes that keep the
partition noise low (see input-steering-noise.md) put about 100 ohm at M1's drain, so M1's Cgd is
multiplied by about 1 + gm1/gm_cas = 6.7, adding 0.25 pF.

Fix: M1 = 200 um (40 x 5 um) at the same 3.5 mA: 0.41 pF at g with the switch, Lg 11.3 nH,
Ls 0.6 nH, Q 1.78, NF of the block 1.99 dB against 1.89 dB for 320 um at equal gain. The
replica ratio changes from 1:64 to 1:40 fingers (87.5 uA a finger).
