# lna_s2d: outputs out of balance in the whole LNA (open)

- Failed: the plan asks outp and outn within 1 dB and 5 degrees at 2.44 GHz; the LNA gives
  -1.58 dB / -5.8 deg at tt and -2.43 dB / -15.4 deg at ss_hot (signoff run, ac, schematic),
  where the block bench, driven from an ideal source, gave -0.12 dB / 0.7 deg at tt.
- Tried (signoff sim ... ac, tt and ss_hot, not kept): the tail neutraliser XCN/XRN resized.
  A larger XCN (8 um square) brings tt to -0.32 dB / -4.9 deg but costs 0.85 dB of gain and
  leaves ss_hot at -1.14 dB / -16.6 deg; no size fixes both corners.
- Cause (as the block's own note found): at 1.62 V the tail cascode has 0.02 V of Vds over Vdsat
  at ss_hot (tran's operating point), so the tail node's impedance falls and draws a
  common-mode current that a neutraliser tuned at one corner cannot follow.
- Next: give the tail cascode headroom at 1.62 V (a lower vcm, or a smaller degeneration drop),
  then retune the neutraliser; the plan's balance line stays open until then.
