# lna_s2d: the stage's load on the tank moved tune_center past 20 MHz at ss_hot_cap_low (open)

- Failed: after the B1 and B5 changes the LNA's ac gives center_err_mhz 21.32 at ss_hot_cap_low
  (limit 20; code 7 peaks at 2.4613 GHz), where it read 19.89 before (schematic, `signoff sim
  signoff/lna.toml ac --corner ss_hot_cap_low --samples 0`). ss_hot went 17.43 -> 18.32 and
  ff_cold 18.15 -> 19.31.
- Cause: the row had 0.11 MHz to spare at ss_hot_cap_low (the tank is ~88% MIM, so the cap
  corners move every peak by ~5%: design review R1, tank-fixed-mim.md). The stage's input
  capacitance at the tank moves by a few fF with its bias and neutraliser, and not alike at the
  two cap corners: tank C at code 7, ss_hot_cap_low -1.2 fF; at code 0, ss_hot +2.0 fF (ac's
  ctank). Between the two corners the window is now 0.36 MHz wide (it was 2.68).
- Tried (not kept, lna_core is not this block's): XCT 19.39 -> 19.41 um gives ss_hot_cap_low
  19.93 and ss_hot 20.007 MHz (ac, schematic); ~19.408 um would put both near 19.8 MHz.
- Next: the tank's rework (its MIM share, R1) is the real fix; until then lna_core's XCT trim.
