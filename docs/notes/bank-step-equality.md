# lna_bank: unequal code steps from parasitics that did not scale with the bit

What failed: with one hold resistor a bit (and, in the very first cut, one gate driver size
for all bits), the steps of the bank's block bench (then benches/blocks/lna_bank_tb.sp, run by plain ngspice; now benches/blocks/lna_bank.sp) at tt ran 30.4 to 36.1 fF
(ratio_b0 2.55, ratio_b2 2.85); with the 100 kohm gate feed and one 200 kohm hold a bit,
30.8 to 35.5 fF. The largest step is 3 -> 4, where bit 2 turns on and bits 0 and 1 turn off.

Cause: the off capacitance of a branch is the MIM in series with everything at its drain.
Bit 0's drain carries a whole hold resistor (~1.7-3.5 fF of poly-to-substrate at its end) and
a 2 fF wire estimate beside one unit switch; bit 2 shares the same fixed part among four
units, so bit 0's off C per unit was higher and its on/off ratio lower.

Fix: one hold resistor a unit (bit k has 2^k of them in parallel, so the resistor's Q with the
drain capacitance is the same for every bit), unit switch widened 64 -> 72 um to bring the
ratios to ~2.5. Now at tt: steps 29.6 to 31.3 fF, ratio_b0/b1/b2 2.46/2.51/2.53, qbank_min 60.
What is left is the fixed 2 fF wire estimate per drain net, which the layout will replace.
