# lna_bank, lna_core: the tuning range on the drawn core, re-trimmed (design review B2)

- Failed: with the schematic's trim, the first extracted core peaked 2.233-2.433 GHz at tt
  (`signoff sim signoff/lna.toml ac --corner tt`, extracted): tune_high missed (2.54 GHz asked), top
  step 32.6 MHz. The tank carries 145 fF of wiring (the estimate was 40 fF) and each bank unit's
  drain 15-22 fF.
- Cause: capacitance that the schematic's wire estimates left out, almost all of it fixed (it does
  not switch and does not move with the cap corner).
- Fix, on the extracted netlist at the five locked corners (ac, `--samples 0`): the fixed MIM XCT
  19.18 -> 17.74 um (about 115 fF less) and the bank's unit MIM 5.28 -> 5.34 um, so that the top
  step is back near 39.4 MHz at tt and the two worst ends (code 0 at ss_hot, code 7 at
  ss_hot_cap_low) miss 2.44 GHz by about the same. Trials: XCT 17.71 um gave tune_center 16.2 MHz
  at ss_hot_cap_low; 17.83 um, 10.4 MHz at ss_hot; 17.78 / 5.34 um, 8.5 MHz at ss_hot; 17.74 / 5.34
  um, 5.5 MHz worst (ss_hot_cap_low), top step 39.40 MHz at tt.
- Because the wiring adds fixed, non-MIM capacitance, the corners now move the range less than on
  the schematic (code 0 at ss_hot -4.5% against -5.0%), which is where the extra margin comes from.
