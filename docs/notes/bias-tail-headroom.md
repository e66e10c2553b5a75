# lna_bias / lna_s2d: the tail cascode had 0.02 V of headroom at ss_hot (design review R5)

- Failed: tran's operating point (signoff run, schematic) gave the s2d tail cascode XMTC only
  0.023 V of Vds over Vdsat at ss_hot (tail XMT 0.089 V), and blk_lna_bias (`signoff sim
  signoff/lna.toml blk_lna_bias --corner ss_hot_cap_low --samples 0 --schematic`, first-cut
  sizes) gave XMT 0.006 V at ss_hot_cap_low. A tail near triode draws the common-mode current
  that unbalances outp/outn (s2d-imbalance.md).
- Cause: the tail node t = vcm - Vgs(pair) - 1.75 mA x Rs, and vcm came from a 20 uA PMOS that
  cannot rise above about vdd - 0.15 V at 1.62 V (vcm 1.475 V at ss_hot), so t fell to 0.51 V
  for 0.39 V of Vdsat (XMT 0.17 + XMTC 0.22 at 85 C). The split between the two is I x RT in the
  replica (0.4 V), which the resistor corner moves by +/-0.056 V: res high squeezes XMTC (ss_hot),
  res low squeezes XMT (ss_hot_cap_low).
- Tried, not kept: a wider tail (XMTC 120 um, XMT 600 um) bought only 0.03-0.04 V (Vdsat at
  moderate inversion falls slowly with width) and its larger drain capacitance at t worsened
  the output balance; a PMOS diode from vdd for vtailc (res-free) moved 0.23 V between ss_hot and
  ss_cold (the pfet's Vth against the nfet's) and collapsed the replica at ss_cold.
- Fix: vcm is vdd through 5 kohm and 0.5 pF (no DC: the gates draw none), which lifts t by
  0.09-0.12 V at 1.62 V; the pair's drains still sit ~0.3 V under its gates, within its Vth, and
  its own margin stays >= 0.43 V. RT is 13.5 kohm (0.47 V) so that the split leaves both devices >= 0.06 V
  at the two hot slow corners. blk_lna_bias, schematic, XMT / XMTC Vds - Vdsat (V), with the
  B5 changes in (loads' filter, XCTC 3.6 pF): tt 0.20 / 0.31, ss_hot 0.16 / 0.06, ss_cold
  0.21 / 0.11, ff_cold 0.25 / 0.56, ss_hot_cap_low 0.06 / 0.18; tran's operating point agrees
  (ss_hot 0.155 / 0.064). The bias drops its 20 uA vcm leg (0.25 mA in all at tt).
- Still thin: 0.06 V at the two hot slow corners; the resistor corner's swing of the split is
  what limits it (t has only ~0.22 V over the two Vdsat there).
