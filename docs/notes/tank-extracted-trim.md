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

## Re-trim for the push-pull output stage (issue 18, design review D3)

With the output stage redrawn (docs/notes/layout-s2d-push-pull.md) and XCT at 17.71 um, the
extracted ac at the five corners (`signoff sim signoff/lna.toml ac --corner
tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 5`, 2026-12-23, both cells extracted)
put code 0 at ss_hot 10.0 MHz under 2.44 GHz (2.4300 GHz) and code 7 at ss_hot_cap_low 0.2 MHz
under it (2.4398 GHz): both ends low, and ss_hot on the issue's 10 MHz budget. XCT at 17.64 um
(about 5 fF less) raises every peak about 5.5 MHz: the same run gives tune_center 1.20 / 4.20 /
3.62 / 0.58 / 4.40 MHz at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low and a top step of
39.08 MHz at tt (38.76 with 17.71 um); DRC, LVS and antennas stay clean.
