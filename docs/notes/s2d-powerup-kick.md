# lna_s2d: supply ramp kicked one gate only

- Failed: supply ramp 0 to 1.8 V in 20 ns (lna_s2d_ramp.sp) put up to 985 mV between the pair's gates,
  although both gates have equal RC to vcm (R12).
- Cause: the tank sits at vdd through Ld, so XCC1 carries the whole ramp onto g1, while XCC2 went
  to vss and held g2 still.
- Fix: XCC2 returns to vdd (an AC ground, as vss is). Both gates now see the same step; the
  largest difference is 18 mV, and supply ripple reaches both gates as common mode.
