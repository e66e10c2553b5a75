# lna_bias: M1 replica and vcas against lna_cascode as drawn now

- Failed: the first vg/vcas generator followed the brief's M1 (320 um in 64) and a 160 um cascode.
  lna_cascode now has M1 = 200 um in 40 and 25 um of cascode at Vgs ~1.05 V: M1 drew 2.22 mA and
  its drain sat at 0.24 V (plain ngspice block bench, tt).
- Cause: replica current 1/64 instead of 1/40, and vcas ~0.3 V too low for the denser cascode.
- Fix: one 5 um finger of M1 as the replica, its drain held by a 1.2 um cascode replica on vcas;
  vcas from a 0.42 um lvt diode over 17.8 kohm, fed by an uncascoded PMOS (vcas ~1.37 V).
- Failed next (design review B1): the replica current was set to 87.5 uA x 0.922, the 0.922 for
  "a lone finger carries 7.8% less than a finger inside M1". That difference was the simulator's
  mode, not the model: the plain runs lacked the kit's `ngbehavior=hsa` (input-replica-finger.md).
  In signoff's own run M1 drew 3.20 mA at tt, not 3.5, and the "+34% at ff_cold" was the same
  artefact (3.26 mA there in signoff's run).
- Fix: the replica carries 89.2 uA (XMPG 35.66 um against the 20 um master): 3.5 mA / 40 x 1.02,
  the 2% being M1's fingers at 0.01-0.04 V less Vds than the replica's. M1 now (blk_lna_bias,
  `signoff sim signoff/lna.toml blk_lna_bias --corner C --samples 0 --schematic`):
  3.50 mA tt, 3.44 ss_hot, 3.46 ss_cold, 3.57 ff_cold, 3.45 ss_hot_cap_low; Vds - Vdsat 0.24,
  0.13, 0.20, 0.33, 0.10 V.
