# lna_s2d: supply ramp kicked one gate only

- Failed: a supply ramp of 0 to 1.8 V in 20 ns (the first block ramp bench, plain ngspice, tt) put
  up to 985 mV between the pair's gates, although both gates have equal RC to vcm (R12).
- Cause: the tank sits at vdd through Ld, so XCC1 carries the whole ramp onto g1, while XCC2 went
  to vss and held g2 still.
- Fix: XCC2 returns to vdd (an AC ground, as vss is). Both gates now see the same step; supply
  ripple reaches both gates as common mode. The ramp is now the last run of the block bench
  (`signoff sim signoff/lna.toml blk_lna_s2d --corner C --samples 0 --schematic`, schematic):
  gate_diff_max_mv 20 at tt, 26 at ss_cold; outputs within 2 mV by 162-250 ns over the corners.
