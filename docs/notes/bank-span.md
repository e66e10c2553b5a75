# lna_bank: the first bank's peaks fell short of tune_low at tt

- Failed: the first whole-LNA sign-off run (signoff run signoff/lna.toml, schematic) gave gain
  peaks of 2.3456-2.5553 GHz at tt: f_low_ghz 2.3456 against the limit of 2.34 GHz.
- Cause: the bank was sized on the block's own capacitance steps (30 fF a code); in the LNA the
  peaks follow the tank almost one for one (fpk 2.555 against ftank 2.557 at code 0), so the
  210 MHz span was all the bank could give.
- Fix: unit MIM 50 -> 55 fF and unit switch 72 -> 80 um (same on/off ratio and Q), and the fixed
  tank MIM trimmed to hold the top code: peaks 2.322-2.548 GHz, top step 36.2 MHz (ac, tt,
  schematic), so that the plan's 2.325-2.555 GHz is met with the step under 40 MHz.
