# lna_bank: switch gates driven straight from the inverters cost the bank its Q

What failed: first cut of lna_bank (64 um unit switch, gate driven directly by an inverter
with a 1 um nfet / 2 um pfet, one 100 kohm hold resistor a bit), the bank's block bench (then benches/blocks/lna_bank_tb.sp, run by plain ngspice; now benches/blocks/lna_bank.sp)
at tt: qbank_c0 = 18.9, qbank_c1 = 25.6 (target >= 25 at every code); code 7 was 107.

Cause: the off codes lose it. An off switch's Cgd carries the drain's RF swing into its gate,
and the inverter's ~1 kohm output resistance sat near the gate's own reactance (about 2 kohm
at 2.44 GHz for ~30 fF), the worst value for loss. With the gate tied to an ideal 0 V, one
off unit branch read Q = 68 (432 without the hold resistor), run in a scratch deck.

Fix: each switch gate fed through ~100 kohm of res_high_po (w 0.35, l 100) so the gate floats
at RF; the drivers shrink to minimum size. qbank_c0 rose to 56 (100 kohm hold) and, with the
200 kohm unit hold resistors of bank-step-equality.md, to 60 at tt (56 at ss, 85 C, 1.62 V).
