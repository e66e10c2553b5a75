# lna: the coils' metal tempco, a sensitivity run (design review R9; the plan, "Signal path")

A one-off run outside CI, recorded for the datasheet. It is not a row and gates nothing: the
specification states each coil's Q at 2.44 GHz at every temperature, and every sign-off run keeps
spice/coil.spice as it is (Q held).

- What was run: each coil's series resistor with the metal's +0.39 %/K about 27 C (ngspice's
  resistor tc1 = 0.0039, tnom 27 C; spice/coil_tempco.spice, the same subcircuit name). Its
  configuration (benches/crossings/lna_tempco.toml: the project's configuration plus a header
  include) puts it ahead of each deck's own `.include spice/coil.spice`, which ngspice then ignores
  ("redefinition of .subckt coil, ignored"; `make coil-tempco` fails any run whose log lacks that
  line). A DC check of Ld (3.7 nH, Q 10) through that file (a 1 V source across it, `ngspice -b`
  from the root at .temp 27, 85 and -40; a throwaway deck, not committed) read 5.6725 ohm at 27 C
  (as coil.spice), 6.9556 ohm at 85 C (x1.226: Ld's Q 8.2, Lg's and Ls's 24.5) and 4.1902 ohm at
  -40 C (x0.739: Q 13.5 and 40.6).
- Runs (2026-12-23, commit 132c333 plus this branch, lna_core extracted, lna_trsw and the coils as
  schematics, `--samples 0`, -j 2). Tempco: `make coil-tempco`, that is `signoff sim
  benches/crossings/lna_tempco.toml ac noise iso stab --corner
  tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low` and `... tran --corner ss_hot,ss_hot_cap_low`. Plain:
  `signoff sim signoff/lna.toml` with the same benches and corners; its figures equal the extracted
  column of the project's Results table (bloom-tank README, "Results").

Best code at 2.44 GHz, plain -> with tempco (change); the best code is the same in both:

| corner | coils' R | code | gain (dB) | NF (dB) | S11 (dB) | tune_center (MHz) | main, tran gain (dB) |
|---|---|---|---|---|---|---|---|
| tt, 27 C | x1.000 | 3 | 16.336 -> 16.336 (0) | 2.659 -> 2.659 (0) | -15.61 -> -15.61 (0) | 0.74 -> 0.74 (0) | not run |
| ss_hot, 85 C | x1.226 | 0 | 14.410 -> 12.934 (-1.48) | 3.646 -> 4.122 (+0.48) | -14.26 -> -14.67 (-0.41) | 4.84 -> 9.71 (+4.87) | 14.033 -> 12.576 (-1.46) |
| ss_hot_cap_low, 85 C | x1.226 | 7 | 13.969 -> 12.487 (-1.48) | 3.681 -> 4.154 (+0.47) | -16.38 -> -16.96 (-0.58) | 4.49 -> 0.21 (-4.28) | 13.684 -> 12.203 (-1.48) |
| ss_cold, -40 C | x0.739 | 0 | 17.269 -> 19.261 (+1.99) | 2.041 -> 1.745 (-0.30) | -14.28 -> -13.78 (+0.50) | 3.65 -> 0.92 (-2.73) | not run |
| ff_cold, -40 C | x0.739 | 7 | 18.161 -> 20.023 (+1.86) | 1.850 -> 1.593 (-0.26) | -16.68 -> -15.94 (+0.74) | 1.50 -> 5.07 (+3.57) | not run |

- tt: every figure that ac, noise, iso and stab print (each code's peak, gain, bank C and Q, the
  imbalance) is equal to the last digit in both runs, as it must be at tnom.
- The gain moves between the antenna and the tank alone: incident to tank -1.47 / -1.48 dB at
  ss_hot / ss_hot_cap_low and +1.99 / +1.86 dB at ss_cold / ff_cold, tank to output within
  0.004 dB (ac's gain_tank_db and gain_s2d_db). That is Ld's loss in the tank and Lg's in the input
  network (not split here); the design review (R9) had estimated -1.8 dB at ss_hot from Ld alone.
- The peaks move 1-7 MHz (down when hot, up when cold); the top step stays 35.5-40.8 MHz at the
  corners (tuning is a row at tt only, where nothing moved).
- isolation: 84.49 -> 84.55 (ss_hot), 83.98 -> 84.04 (ss_hot_cap_low), 88.35 -> 88.17 (ss_cold),
  91.05 -> 90.73 dB (ff_cold). stability: mu_min equal to four digits at every corner (its worst
  lies at 0.1 or 10 GHz, where the coils' loss hardly acts; from 2.3 to 2.6 GHz mu moves by at
  most 0.5%, over every code and corner).

Rows with the tempco (worst over the five corners; plain margin in brackets):

| row | limit | worst with tempco | margin |
|---|---|---|---|
| nf | <= 5 dB | 4.154 dB, ss_hot_cap_low | 0.846 dB (1.319) |
| gain | >= 12 dB | 12.487 dB, ss_hot_cap_low | 0.487 dB (1.969) |
| s11 | <= -7 dB | -13.78 dB, ss_cold | 6.78 dB (7.26) |
| tune_center | <= 20 MHz | 9.71 MHz, ss_hot | 10.29 MHz (15.16) |
| isolation | >= 30 dB | 84.04 dB, ss_hot_cap_low | 54.04 dB (53.98) |
| stability | >= 1 | 2.607, ff_cold | 1.607 (1.607) |
| main | >= 12 dB | 12.203 dB, ss_hot_cap_low (hot corners only) | 0.203 dB (1.684) |

All would still hold; the thin ones are main (0.20 dB) and gain (0.49 dB) at ss_hot_cap_low, both
set between the antenna and the tank by the coils' loss at 85 C (Ld's Q 8.2, Lg's 24.5). The rows
set at tt alone (tuning span and step, p1db, power, main_tt, the mismatch rows, nf_tt) run at 27 C,
where the coils' R is the sign-off value, so they cannot move; of their benches only ac and noise
at tt were rerun. Not run: tran at tt, ss_cold and ff_cold (the ac gain rises at the cold ones),
p1db, the mismatch samples, txsig, rxtx and the model's agreement (its parameters are fitted to the
Q-held runs).
- Rerun on 2026-12-23 after the drawn switch and the s2d's rework (`make coil-tempco`, lna_core
  and lna_trsw extracted): gain 13.18 / 12.37 dB and main 12.81 / 12.08 dB at ss_hot /
  ss_hot_cap_low; NF 3.86 / 3.99 dB; S11 -15.0 / -18.7 dB; tune_center 10.1 / 0.6 MHz; at the
  cold corners gain 19.67 (ss_cold) and 20.11 dB (ff_cold). Every row would still hold; main at
  ss_hot_cap_low is now 0.08 dB over its 12 dB (it is 13.57 dB with Q held), a thinner margin than
  before (0.20 dB): the plain mirrors still hold currents flat in temperature (design review C6).

## Issue 18: the push-pull output stage (the hot corners now miss with the tempco)

What failed: rerun on 2026-12-23 on issue 18's circuit (`make coil-tempco`, lna_core and lna_trsw
extracted, -j 2), two rows that the specification judges with Q held would miss at
ss_hot_cap_low if the coils' loss rose with the metal's tempco. Q held (the release run) -> with
the tempco:

| corner | code | gain (dB) | NF (dB) | S11 (dB) | tune_center (MHz) | main, tran gain (dB) |
|---|---|---|---|---|---|---|
| tt | 3 | 16.209 -> 16.209 (0) | 2.523 -> 2.523 (0) | -16.83 -> -16.83 (0) | 1.20 -> 1.20 (0) | not run |
| ss_hot | 0 | 13.855 -> 12.395 (-1.46) | 3.473 -> 3.912 (+0.44) | -14.26 -> -14.80 | 4.20 -> 9.55 | 13.480 -> 12.035 (-1.45) |
| ss_hot_cap_low | 7 | 13.380 -> 11.904 (-1.48) | 3.584 -> 4.032 (+0.45) | -17.58 -> -18.54 | 4.40 -> 0.25 | 13.080 -> 11.607 (-1.47) |
| ss_cold | 0 | 17.525 -> 19.488 (+1.96) | 1.903 -> 1.639 | -15.19 -> -14.51 | 3.62 -> 1.44 | not run |
| ff_cold | 7 | 18.163 -> 19.986 (+1.82) | 1.771 -> 1.533 | -20.12 -> -18.67 | 0.58 -> 4.05 | not run |

Cause: the tempco takes the same 1.46-1.48 dB as before, all of it between the antenna and the tank
(incident to tank 25.15 -> 23.68 dB at ss_hot_cap_low; tank to output within 0.004 dB), but the
hot corners start lower: the push-pull stage's drawing loads the pair's drains more (d1 and d2 at
111 fF against 61 fF; docs/notes/layout-s2d-push-pull.md), and the extracted gain at
ss_hot_cap_low went from 13.61 to 13.38 dB (ac) and main from 13.26 to 13.08 dB. So with the
tempco the ac gain there reads 11.90 dB (0.10 dB under 12) and main 11.61 dB (0.39 under); main
at ss_hot holds by 0.04 dB. isolation and mu move by under 0.4 dB and 0.01%.

Not a fix yet: the rows hold with Q held, as the specification states the coils, and the issue's
budget (gain >= 13.0, main >= 12.5 dB at every corner) is met. The way out is the one design
review C6 named, a bias that holds M1's gm up as it warms (the plain mirrors hold its current
flat), or about 0.4 dB more from the output stage (its coupling MIM at 1.8 pF gave +0.3 dB on the
schematic at tt: docs/notes/s2d-output-stage-choice.md). Listed in signoff/pending as a figure of
the project's own (coil_tempco_hot_gain), gating nothing.
