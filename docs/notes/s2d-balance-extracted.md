# lna_s2d: the output balance on the drawn core misses 5 degrees at the slow corners (open, B5)

- Failed: on the extracted core the outputs are -0.97 dB / -11.0 deg apart at ss_hot, -0.45 dB /
  -7.8 deg at ss_cold and -0.97 dB / -5.7 deg at ss_hot_cap_low (tt -0.34 dB / -0.9 deg, ff_cold
  -0.58 dB / +2.0 deg; ac at each corner, extracted, after the resistor fix of
  layout-resistor-strips.md). The schematic holds 1 dB and 5 deg at all five corners (B5,
  s2d-imbalance-in-lna.md). Every magnitude holds 1 dB; the phase misses at three corners.
- Cause, from a probe of the s2d's nodes at ss_hot (extracted against schematic): the pair's
  drains are 6.9 deg apart instead of 1.7 (the tail node lags 4.8 deg instead of 2.2: the drawn
  tail cascode's source node m carries 75 fF and 13.7 fF of it couples straight to t, across the
  cascode), and the outp follower lags outn's by 4.1 deg instead of 1.1. Both grow as the slow
  corners cut the cascode's and the followers' gm, so the extraction moves the phase by -2 deg at
  ff_cold but -8 deg at ss_hot: a 13 deg spread that no neutraliser setting fits into +/-5 deg.
  A neutraliser 13 fF larger moved every corner by only about +1 deg (and cost 4 MHz of tuning).
- Not yet mended: the cure at the cause is the tail cascode stacked on the tail in one
  diffusion (no m wiring) and the outp follower's surroundings matched to outn's; both are a rework
  of the s2d's drawing. The phase error leaves a common-mode part of about -20 dB at ss_hot, which
  the mixer's balanced port rejects; the differential gain rows hold.
