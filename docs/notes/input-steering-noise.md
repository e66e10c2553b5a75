# lna_cascode: wide steering cascodes made the tank cascode the largest noise source

What failed: with XM2 40 um and XM3 100 um (gm2 + gm3 about 40 mS) the block's NF at the tank
was 5.0 dB, and XM2's output noise was twice M1's (block bench, tt, .noise at 2.44 GHz).

Cause: the two cascodes on one gate split M1's current like a differential pair; their channel
noise reaches the tank as 4kT gamma gm_cas a(1-a) (a = share sent to the tank), while the signal
is only a times M1's. It is not suppressed as a single cascode's is.

Fix: narrow cascodes at high overdrive (9 + 16 um, Vgs about 1.05 V with vcas = vdd, gm2 + gm3
about 12 mS): XM2 + XM3 now add F-1 of 0.21 against M1's 0.13, at the price of M1 Miller
capacitance (input-m1-gate-capacitance.md).
