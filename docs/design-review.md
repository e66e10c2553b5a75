# Design review: the plan's findings and the runs that answer them

The plan's review (the architecture's companion, "Design review of the plan", findings R1 to
R14) found fourteen faults before any circuit existed. This table names, for each, the run of
this project that shows it handled, its figure, and its status: handled, open (a run shows it is
not yet answered), or pending (not built yet, with the reason). The second review's two cases
are in doc/design_review.rst.

Unless a row says otherwise, the run is `signoff run signoff/lna.toml` (through `make check`) on
2026-12-22, on the schematic netlists with estimated wire loads, at the corners named.

| finding | run | figure | status |
|---|---|---|---|
| R1 tank that cannot tune over the corners | ac at tt, ss_hot, ff_cold (tables below) | tune_center 3.3 / 17.4 / 16.6 / 18.2 MHz at tt / ss_hot / ss_cold / ff_cold (limit 20); Ld 3.7 nH, tank 1.05-1.30 pF at tt; fixed MIM plus bank 87-89% of the tank's capacitance at tt | open: the rows are met, but with 2-3 MHz to spare, because the tank is mostly MIM (plan: <= 65%): the blocks put only 0.3 pF on the tank and a fixed 0.76 pF MIM fills it (docs/notes/tank-fixed-mim.md) |
| R2 gain peak moves less than the tank | ac at tt: fpk_cK_ghz against ftank_cK_ghz | peaks span 2.548-2.322 = 226 MHz for a tank span of 2.550-2.310 = 240 MHz: the peaks follow the tank by 94% (plan: >= 80%); the bank is sized on the peaks (docs/notes/bank-span.md) | handled |
| R3 gate bias resistor noise | noise at tt and ss_hot: share_rg | 0.0048 and 0.0052 of F-1 (budget 0.01), 110 kohm res_high_po | handled |
| R4 second stage's noise left out | noise at tt and ss_hot: shares by block | NF 2.64 dB at tt (budget 2.9), 3.60 dB at ss_hot (budget 4.3); s2d 0.225 + followers 0.090 of F-1 at tt (budget 0.20 + 0.02), 0.392 + 0.167 at ss_hot | handled for NF; the s2d's own line is over its budget (docs/notes/s2d-noise.md) |
| R5 floating bias ports, no tail headroom | tran's operating point at ss_cold | tail 0.145 V, tail cascode 0.084 V, sinks 0.331 V of Vds over Vdsat; at ss_hot the tail cascode has only 0.023 V | handled at ss_cold; the tail cascode's margin at ss_hot is thin (open) |
| R6 NF referred to the wrong source temperature | tests/test_meas.py NoiseMethod (`make test`): the matched 3 dB pad through the noise bench's method | 3.48 dB at 85 C, 2.55 dB at -40 C, as the plan's known answers | handled |
| R7 "alter, reset" simulated one code eight times | ac at tt: fpk_c0..c7 | eight distinct, monotonic peaks 2.548 ... 2.322 GHz; code 0 run again after the others repeats its sweep exactly (or the run is void) | handled |
| R8 tank current through the bond wire | ac: vdd_ripple_mv; stab: mu_min | on-chip vdd ripple 7.2 mV at tt for a -25 dBm tone (8.4 at ff_cold); mu_min 2.76 (ff_cold) to 5.45, 0.1-10 GHz, every code, with the fixture's terminations taken off | handled |
| R9 ss_hot gain allowance | ac at every corner: gain_tank_db, gain_s2d_db | tank +25.96 / +24.96 dB, s2d and followers -9.65 / -10.27 dB at tt / ss_hot: a drop of 1.63 dB (ac; 1.86 dB in tran), within the 3 dB allowance | handled, with plain mirrors (no gm-holding bias yet) and the coils' Q held; the metal tempco sensitivity run for the datasheet is not done |
| R10 followers' current rule and power | tran pdc_mw, p1db ip1db_dbm at tt | 28.4 mW (limit 32), -21.4 dBm (limit -25); follower signal current 0.42 of bias at 0.36 V on the tank (block bench benches/blocks/lna_s2d_tb.sp, tt) | handled |
| R11 transmit mode judged only in small signal | txsig at tt and ff_cold (`signoff sim signoff/lna.toml txsig --corner C`); iso | v(g) 0.098 V peak at tt (limit 0.2); largest transistor voltage 1.857 V at tt, 2.016 V at ff_cold (limit 1.98); Ztx 14.8 + j159 ohm; rx - tx 91.0 dB least (ss_hot) | open at ff_cold: the shunt switch's gate sits at the 1.98 V supply while its drain swings |
| R12 AC-coupled pair settled unevenly | tran at ss_cold: settle_ns | 2042 ns, found in the run; gain measured after it. The pair's gates step together (XCC2 returns to vdd: docs/notes/s2d-powerup-kick.md); the long tail is M1's gate RC (docs/notes/tran-powerup.md) | handled (the method); the wake-up time is long (open) |
| R13 mirror input headroom at ss_cold | tran at ss_cold: iref_headroom_v | 0.412 V (limit 0.25) | handled |
| R14 model sampled the carrier too slowly | the model's Verilator bench | none | pending: the model is not built yet |

Also noted by the plan's review and taken up: the outputs' DC level is stated (about 0.69 V at
tt, the followers' level); the bank's on/off ratio is about 2.5 with Q 52-212 over codes and
corners. Not met: outp and outn are -1.58 dB and -5.8 degrees apart at tt and -2.43 dB and
-15.4 degrees at ss_hot, against the plan's 1 dB and 5 degrees (open).

## R1: gain peak, tank and bank per code

From the same run (benches/post.py ac). ctank is the tank's capacitance at its own resonance
from the slope of its susceptance; the last column is the fixed MIM (763.6 fF nominal) and the
bank over the tank, an upper bound of the MIM share at tt.

tt:

| code | fpk GHz | ftank GHz | gain at 2.44 GHz dB | gain at its peak dB | cbank fF | qbank | ctank fF | MIM share |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.5478 | 2.5499 | 15.01 | 16.41 | 152.7 | 57.2 | 1054 | 87% |
| 1 | 2.5116 | 2.5114 | 15.69 | 16.40 | 185.3 | 63.8 | 1088 | 87% |
| 2 | 2.4762 | 2.4737 | 16.17 | 16.37 | 218.7 | 73.5 | 1123 | 87% |
| 3 | 2.4433 | 2.4386 | 16.31 | 16.32 | 251.4 | 78.2 | 1158 | 88% |
| 4 | 2.4102 | 2.4032 | 16.13 | 16.28 | 285.7 | 109.6 | 1193 | 88% |
| 5 | 2.3800 | 2.3711 | 15.61 | 16.18 | 318.3 | 112.0 | 1227 | 88% |
| 6 | 2.3502 | 2.3395 | 14.86 | 16.08 | 351.7 | 120.7 | 1262 | 88% |
| 7 | 2.3223 | 2.3098 | 14.01 | 15.95 | 384.4 | 122.0 | 1296 | 89% |

ss_hot:

| code | fpk GHz | ftank GHz | gain at 2.44 GHz dB | gain at its peak dB | cbank fF | qbank | ctank fF |
|---|---|---|---|---|---|---|---|
| 0 | 2.4226 | 2.4181 | 14.68 | 14.73 | 172.1 | 52.8 | 1174 |
| 1 | 2.3864 | 2.3796 | 14.15 | 14.63 | 210.4 | 53.9 | 1214 |
| 2 | 2.3512 | 2.3421 | 13.27 | 14.50 | 249.7 | 57.8 | 1254 |
| 3 | 2.3182 | 2.3071 | 12.25 | 14.35 | 288.0 | 58.0 | 1294 |
| 4 | 2.2854 | 2.2721 | 11.16 | 14.22 | 328.2 | 73.9 | 1336 |
| 5 | 2.2553 | 2.2402 | 10.12 | 14.04 | 366.5 | 72.1 | 1375 |
| 6 | 2.2257 | 2.2090 | 9.12 | 13.84 | 405.7 | 73.8 | 1416 |
| 7 | 2.1979 | 2.1797 | 8.20 | 13.63 | 444.1 | 72.3 | 1455 |

ff_cold:

| code | fpk GHz | ftank GHz | gain at 2.44 GHz dB | gain at its peak dB | cbank fF | qbank | ctank fF |
|---|---|---|---|---|---|---|---|
| 0 | 2.6838 | 2.6938 | 13.89 | 17.77 | 134.2 | 59.9 | 942 |
| 1 | 2.6477 | 2.6553 | 14.58 | 17.84 | 161.7 | 71.6 | 971 |
| 2 | 2.6124 | 2.6176 | 15.30 | 17.89 | 190.0 | 87.8 | 1001 |
| 3 | 2.5794 | 2.5824 | 15.98 | 17.92 | 217.5 | 99.7 | 1030 |
| 4 | 2.5463 | 2.5467 | 16.68 | 17.97 | 246.6 | 152.5 | 1061 |
| 5 | 2.5160 | 2.5144 | 17.22 | 17.95 | 274.1 | 167.8 | 1090 |
| 6 | 2.4861 | 2.4824 | 17.64 | 17.93 | 302.3 | 196.3 | 1121 |
| 7 | 2.4581 | 2.4525 | 17.84 | 17.89 | 329.8 | 211.8 | 1150 |

The whole tuning range moves by -4.9% at ss_hot and +5.3% at ff_cold (code 0's peak), against
a range of +/-4.6% about its centre at tt: the cap corners move the fixed MIM and the bank
together. That is the R1 fault the plan's review predicted for a tank of mostly MIM; the rows
hold now only because the range was centred between the corners.
