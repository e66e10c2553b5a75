# lna_bias: M1 replica and vcas against lna_cascode as drawn now

- Failed: the first vg/vcas generator followed the brief's M1 (320 um in 64) and a 160 um cascode.
  lna_cascode now has M1 = 200 um in 40 and 25 um of cascode at Vgs ~1.05 V: M1 drew 2.22 mA and
  its drain sat at 0.24 V (lna_bias_cascode.sp, tt).
- Cause: replica current 1/64 instead of 1/40; a lone finger (nf = 1) carries 7.8% less than a
  finger inside M1 (run here); vcas was ~0.3 V too low for the denser cascode.
- Fix: one 5 um finger at 87.5 uA x 0.922 = 80.7 uA, its drain held by a 1.2 um cascode replica;
  vcas from a 0.42 um lvt diode over 17.8 kohm, fed by an uncascoded PMOS (vcas ~1.35 V).
  M1: 3.53 mA tt, 3.50 mA ss_cold (Vds - Vdsat 0.19 V), 3.26 mA ss_hot.
- Open: ff_cold (ff, 1.98 V, -40 C) gives 4.69 mA (+34%); the lone-finger ratio does not hold
  there. A 2-finger replica (175 uA) fits only if other branches shrink. Corners in that deck are
  FET sections only (no res/cap high).
