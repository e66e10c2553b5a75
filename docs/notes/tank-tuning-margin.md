# lna_bank, lna_core: tune_center held by 0-4 MHz at the corners (design review B2 / R1)

- Failed: `signoff sim signoff/lna.toml ac --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low`
  (schematic) on main at f02ca4c gave tune_center 4.1 / 16.8 / 15.8 / 19.1 / 20.5 MHz: missed
  (limit 20) at ss_hot_cap_low, and the drawn core will add capacitance on top.
- Cause: the corners move the range further than it spans. Code 0 falls 5.05% at ss_hot and
  code 7 rises 5.77% at ss_hot_cap_low, a spread of 10.8% of f, while the codes spanned
  ln(2.5489 / 2.3228) = 9.3% at tt; so wherever the range is centred, its two ends miss 2.44 GHz
  by about (10.8 - 9.3) / 2 % of 2.44 GHz at the worst corners. The same run repeated with the
  passives at nominal (a copy of each corner's run.sp with the cap and res parameter files
  swapped for nominal, scratch, not committed) splits the shifts: code 0 at ss_hot -4.64% from
  the MIMs and -0.41% from the off switches' drain junctions (ss at 1.62 V: cd_b0_ff 44.0 fF
  against 39.8 at tt, blk_lna_bank); code 7 at ss_hot_cap_low +5.79% from the MIMs, -0.02%
  else. The MIM part is the tank's MIM share (0.81 at code 0, 0.92 at code 7:
  tank-mim-share.md) times the MIM's move (cmim_unit_ff 58.97 at tt, 68.07 and 50.66 at the cap
  corners: +15.4 / -14.1% for the bank's unit; about +12.6 / -11.9% for the 19 um fixed MIM).
- Fix: the widest span the step limit allows, and the ends centred. Unit MIM 55 -> 59 fF and
  unit switch 80 -> 86 um (on/off 2.48-2.55 kept): top step 36.3 -> 39.4 MHz at tt, span 10.0%;
  in 20 mismatch samples at tt (`--samples 20`) the top step reads 39.38-39.54 MHz (limit 40).
  The fixed tank MIM re-trimmed 19.39 -> 19.18 um so that code 0 at ss_hot and code 7 at
  ss_hot_cap_low miss 2.44 GHz by about the same 10 MHz. Both MIM plates turned (bottom plate, met3,
  on the tank): no change on the schematic, where the kit's model has no plate parasitic.
- Result, after merging main with B1 (b4df51a; ac and noise at each corner, schematic; gain and
  NF at the best code):

  | corner | tune_center MHz | code 0 / code 7 GHz | top step MHz | gain dB | NF dB |
  |---|---|---|---|---|---|
  | tt | 2.21 | 2.5556 / 2.3125 | 39.45 | 16.26 | 2.75 |
  | ss_hot | 9.51 | 2.4305 / 2.1887 | 39.4 | 14.53 | 3.73 |
  | ss_cold | 8.90 | 2.4311 / 2.1871 | 39.8 | 17.29 | 2.11 |
  | ff_cold | 8.60 | 2.6923 / 2.4486 | 39.3 | 17.79 | 1.95 |
  | ss_hot_cap_low | 10.61 | 2.6751 / 2.4506 | 36.0 | 14.03 | 3.78 |

  20 mismatch samples at tt: top step 39.38-39.54 MHz, gain 15.75 dB least.
- On the drawn bank: drain-net capacitance cuts the span unless the unit grows with it. A scratch
  run with 2 fF more on each unit's drain put the top step at 38.3 MHz and the worst corner, re-
  centred, at 12.7 MHz (from 10.2). The layout's first extraction (layout-bank-drain-coupling.md:
  15.0 fF to vss and 2.9 fF to the tank a unit's drain) put on the schematic as loads (scratch):
  top step 34.9 MHz and the ss corners 47 MHz off with these sizes; with the unit re-grown to
  5.40 um (switch kept) and the fixed MIM re-trimmed to 18.66 um, top step 39.0 MHz and both
  ends 9.0 MHz off, as that wiring is capacitance that does not move with the corner. So on the
  extracted netlist: first re-grow the unit until the top step is back near 39.4 MHz at tt, then
  re-trim the fixed MIM: +10 fF of it moves code 0 at ss_hot by -10.8 MHz and code 7 at
  ss_hot_cap_low by -8.7 MHz (tt: -11.5 at code 0 to -8.3 MHz at code 7; ac at each corner).
  That drawing has each MIM's bottom plate on the drain; the schematic now puts it on the tank.
- Still open: the ends stay within 10 MHz of the 20 MHz limit only while the tank capacitance
  is right to about 9 fF; the lasting cure is a lower MIM share (tank-mim-share.md).
