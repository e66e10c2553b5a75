# Design review: the findings and the runs that answer them

The plan's review (the architecture's companion, "Design review of the plan", findings R1 to
R14), the review of the first landing (B1 to B8, in the corners-and-drawn-core issue), the
review of the next issues' plan (P1 to P5) and the review of the drawn core and the model (C1 to
C7) with the plan of steps 4 and 5 (Q1 to Q5) each name a fault; this table names, for each, the
run of this project that shows it handled, its figure, and its status: handled, open (a run
shows it is not yet answered) or pending (not built yet, with the reason). The second review's
two cases are in doc/design_review.rst.

The rows D1 to D4 and S5 name runs of issue 18 (the push-pull output stage; 2026-12-23): its
release run `signoff run signoff/lna.toml --release -j 6` on main at commit 50cef44 (SIGNOFF
PASS, every row with both cells extracted), its `make char`, and the schematic and block runs
each row names. The rows C5 and Q1 to Q3 name runs of issue 14 (the low-gain mode), and the other
rows keep the figures of issue 13's release run and were not run again, unless they say so; the
output stage's rebuild moved the high gain at 2.44 GHz at tt from 16.27 to 16.21 dB and the NF
at tt from 2.56 to 2.52 dB (both extracted), and every row still holds (README, "Results").
Unless a row says otherwise the run is `signoff run signoff/lna.toml --release` on 2026-12-23,
every row bench with lna_core and lna_trsw extracted from their layouts (capacitance-only
extraction; the coils as lumped models), at the five locked corners. "schematic" marks a run
with `--schematic`, which needs the schematic's device names.

| finding | run | figure | status |
|---|---|---|---|
| R1 tank that cannot tune over the corners | ac at every corner; the two crossings (`make crossings`, 2026-12-23) | tune_center 1.67 / 5.49 / 4.83 / 1.66 / 4.21 MHz at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low (limit 20; 14.5 MHz to spare), 0.5 and 7.6 MHz at the crossings; Ld 3.7 nH, tank 1048-1301 fF at tt | handled; the tank is 81-92% MIM, and the plan's former 65% line is withdrawn (architecture, "Tuning margins"; docs/notes/tank-mim-share.md) |
| R2 gain peak moves less than the tank | ac at tt: fpk_cK_ghz against ftank_cK_ghz | peaks 2.5485-2.3144 GHz (234 MHz) for tank resonances 2.5532-2.3047 GHz (248 MHz): 94% (plan: >= 80%) | handled |
| R3 gate bias resistor noise | noiseshare at tt and ss_hot (schematic, 2026-12-23) | share_rg 0.007 and 0.009 of F-1 (budget 0.01): 110 kohm res_high_po in four strips | handled |
| R4 second stage's noise left out | noise at every corner; noiseshare at tt and ss_hot (schematic, 2026-12-23) | NF 2.50 dB at tt, 3.54 dB worst (ss_hot_cap_low), limit 5.0; s2d 0.131 + followers 0.066 of F-1 at tt (budget 0.20 + 0.02), 0.244 + 0.130 at ss_hot | handled for NF; the followers' own line is over its budget |
| R5 floating bias ports, no tail headroom | margins at every corner (schematic, 2026-12-23) | Vds - Vdsat at ss_cold: tail 0.215 V, tail cascode 0.173 V, sinks 0.266 V; least over the corners: tail 0.064 V (ss_hot_cap_low), tail cascode 0.128 V (ss_hot), sinks 0.235 V (ss_hot) | handled (docs/notes/bias-tail-headroom.md; the cascode's headroom grew with the s2d's rework, docs/notes/s2d-balance-extracted.md) |
| R6 NF referred to the wrong source temperature | tests/test_meas.py NoiseMethod (`make test`) | the matched 3 dB pad reads 3.48 dB at 85 C and 2.55 dB at -40 C | handled |
| R7 "alter, reset" simulated one code eight times | ac at tt | eight distinct peaks 2.5506 ... 2.3141 GHz; code 0 run again after the others repeats its sweep exactly (or the run is void) | handled |
| R8 tank current through the bond wire | ac: vdd_ripple_mv; stab: mu_min | on-chip vdd ripple 7.4 mV at tt for a -25 dBm tone (8.6 at ff_cold); mu_min 1.47 (ss_hot) to 1.92, 0.1-20 GHz, every code (at 20 GHz, the sweep's top: C1) | handled |
| R9 ss_hot gain allowance | ac: gain_tank_db, gain_s2d_db | tank +26.71 / +25.59 dB, s2d and followers -10.19 / -10.93 dB at tt / ss_hot: a drop of 1.86 dB (limit 3 dB) | handled, with plain mirrors and the coils' Q held. Sensitivity run with the coils' metal tempco: C6 |
| R10 followers' current rule and power | tran pdc_mw and p1db at tt (issue 18 release) | 18.66 mW (limit 32; the project's power_mcu 20), -22.96 dBm (limit -25); the plan's "follower signal current <= 55% of its bias" is withdrawn with the class-A followers (D1): the push-pull sinks share the load current with their followers | handled, superseded by D1 |
| R11 transmit mode judged only in small signal | txsig at every corner (`signoff run signoff/lna_trsw.toml`: lna_trsw extracted, the core's schematic; rows tx_swing and tx_stress); iso | v(g) 0.181 V peak at worst (ss_hot_cap_low; plan 0.2 V); largest transistor voltage 1.973 V (ff_cold, a bank switch at the on-chip supply; limit 1.98); Ztx 16.5 + j149 ohm at tt; rx - tx 82.5 dB least | handled (B4); the switch's undriven-gate fault fails tx_swing (C2) |
| R12 AC-coupled pair settled unevenly | tran: settle_ns | 1182 ns at ss_cold, 337-807 ns elsewhere, found in the run; gain measured after it | handled (the method); the wake-up is M1's gate RC (B8) |
| R13 mirror input headroom at ss_cold | tran: iref_headroom_v | 0.411 V at ss_cold, 0.389 V least (ss_hot); limit 0.25 V | handled |
| R14 model sampled the carrier too slowly | `make model-tb` (model/lna_model_tb.sv under Verilator, on each committed parameter set) | the model runs on the complex envelope about 2.44 GHz at 8 GS/s with each code's pole placed by impulse invariance: the tone gain at each code's f0 equals g0 within 0.0002 dB and the gain at 2.44 GHz equals the continuous bandpass equivalent within 0.013 dB (ss_cold; 0.0033 dB at tt), on all five corners' sets, 25 of 25 checks each (no f0 error to show; the unwarped biquad's 73 MHz does not arise) | handled |
| B1 plain runs not in the kit's mode | .spiceinit at the root; margins at tt (schematic) | M1 3.494 mA, tail 3.499 mA, sinks 4.517 mA (budgets 3.5 / 3.5 / 4.5) in signoff's own run; notes input-replica-finger.md, bias-m1-replica.md corrected | handled |
| B2 tuning held by 2 to 3 MHz | ac at every corner and the crossings | 5.49 MHz worst (14.5 MHz to spare against the issue's 8); tune_low 2.3144 GHz, tune_high 2.5485 GHz, top step 38.98 MHz at tt (38.85-39.08 in 20 samples); trimmed on the extracted core (docs/notes/tank-extracted-trim.md) | handled |
| B3 series resistance of the input loop | noiseshare at tt (schematic); ac's bank probe | lna.spice carries M1's gate poly 3.35 ohm, its gate metal 0.57 ohm, the s strap 0.01 ohm and 1 pH, and since lna_trsw is drawn the g strap, the switch's shunt wiring (0.276 ohm) and the ant and lg leads, each derived from the drawn widths and lengths: share_lines 0.066 of F-1 at tt; bank Q with its 0.22 ohm of straps 60.6 least (ss_hot, code 7), 86.3-95.0 at tt | handled; the devices' own contacts are in no netlist (the extraction is capacitance only): the shunt switch's strips carry about 2.65 ohm of them (layout/lna_trsw.py prints it) |
| B4 transmit mode overstressed the shunt switch | txsig at every corner (`signoff run signoff/lna_trsw.toml`, row tx_stress) | 1.973 V at most, at ff_cold (was 2.016 V): the switch gate is held at 0.92 vdd (docs/notes/trsw-gate-overstress.md) | handled |
| B5 output balance at tt only | ac at every corner | extracted: +0.04 dB / +1.4 deg at tt, +0.06 / -2.7 at ss_hot, +0.19 / -1.6 at ss_cold, -0.20 / +2.6 at ff_cold, -0.32 / -1.1 at ss_hot_cap_low (plan 1 dB / 5 deg); 20 mismatch samples at tt: -0.09 to +0.31 dB, +0.7 to +1.9 deg (`signoff sim signoff/lna.toml ac --corner tt --samples 20`, lna_core extracted, before lna_trsw was drawn) | handled on the drawn core (C3) |
| B6 row benches probe the core's insides | every row bench | ac, noise, iso, p1db, tran, stab read the core's ports only and run on the extracted core; device probes in margins, noise shares in noiseshare, core nets in txsig, all `--schematic`; bank C and Q from the drawn bank listed as its own cell | handled |
| B7 block benches copied per corner | `make blocks`; `make crossings` | one deck a block (benches/blocks/*.sp) in benches/blocks/blocks.toml, run at any corner | handled |
| B8 wake-up and receive after transmit | rxtx at tt (2026-12-23); tran settle_ns | wake-up 337-1182 ns; receive after transmit within 1 dB after 210 ns and within 0.05 dB after 350 ns (rxtx, both cells extracted, tt), shorter since XCS went from 2.9 to 1.8 pF | measured (docs/notes/rxtx-recovery.md) |
| P1 tune-bit fault could not be caught | `signoff run signoff/lna.toml` faults; tests PeakAndSteps | tune_bits_swapped fails tune_step (166 MHz, caught); a swapped order gives 185 MHz either way in the test | handled |
| P2 benches probe the core's insides | as B6 | as B6 | handled |
| P3 the model's fault not caught by its row | `signoff run signoff/lna.toml` faults; the model bench | the parameter sets are committed (model/params/, `make model-params`); the model bench compares them with fresh transistor runs and never refits. The planted slip steering_split_reverted (the split back at 12/13 um in schematic and drawing) lowers each code's gain while gain, NF and S11 hold: in signoff's fault run of the release gain_err_db is 1.37 to 1.43 dB at the five corners, so model_agreement fails and the fault is caught | handled |
| P4 centre-frequency gain read two ways | the model bench (benches/model.py); tests GainErr (tests/test_model.py) | gain_err_db is the largest over the codes of \|model gain at 2.44 GHz - transistor gain at 2.44 GHz\|, never a peak gain: 0.146 / 0.029 / 0.029 / 0.427 / 0.522 dB at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low (limit 1.0), on the parameter sets refitted by `make model-params` on 2026-12-23 | handled |
| P5 capacitance-only extraction misses series metal | as B3 | as B3 | handled |
| C1 stability's least value at the sweep's top end | stab at every corner, 0.1-20 GHz (benches/stab.sp; tests Stability: a dip inside the sweep and at its top end) | mu_min 1.638 / 1.469 / 1.560 / 1.922 / 1.525 at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low, each at 20 GHz and code 7, still falling there (mu_min_at_top = 1); at 10 GHz the least was 2.61 | handled: swept to 20 GHz, and the bench prints where its least value lies; the coils' lumped model (no self-resonance) bounds what the sweep's upper part means (README) |
| C2 the TR switch in the antenna path but not drawn | `signoff run signoff/lna_trsw.toml --release` (drc KLayout and Magic, lvs, pex, lef, isolation, tx_swing, tx_stress); every row of lna.toml with lna_trsw extracted | lna_trsw drawn (layout/lna_trsw.py, 1,829 um2), its wire estimates gone; the g strap, shunt wiring and leads in lna.spice from the drawing; isolation 97.1 dB least with the core's schematic, 82.5 dB with both extracted; the plan's budget: NF within -0.019 to +0.016 dB, isolation 1.3-2.4 dB lower, S11 no corner worse (XCS 38 -> 30 um), 0.276 ohm in the shunt path; 32.8 fF at g against 20 fF | handled; the 20 fF at g is a plan figure missed (signoff/pending, docs/notes/trsw-drawn-g-load.md); the undriven-gate fault fails tx_swing, not isolation (docs/notes/trsw-fault-not-caught.md) |
| C3 output balance misses on the drawn core | ac at every corner | +0.04 dB / +1.4 deg (tt), +0.06 / -2.7 (ss_hot), +0.19 / -1.6 (ss_cold), -0.20 / +2.6 (ff_cold), -0.32 / -1.1 (ss_hot_cap_low); plan 1 dB / 5 deg | handled: the pair's islands end on drains, degeneration 61 ohm and loads 81 / 83 ohm give the tail cascode its headroom (docs/notes/s2d-balance-extracted.md, s2d-pair-source-area.md) |
| C4 no views for integration | `signoff run signoff/lna_core.toml` and `signoff/lna_trsw.toml` (lef check on build/lef/CELL.lef, `make lef`); tests/test_views.py | lef passes on both cells (lna_core 12 pins, lna_trsw 6); each stub's ports equal its subcircuit's in order, and a stub with a port missing or swapped fails the test | handled |
| C5 the receiver has one gain | the low-gain mode's rows: `make char` (aclg, noiselg, p1dblg at the five corners, extracted), lgstep and the fault in `signoff run signoff/lna.toml --release`, lgsettle and p1dblg at tt by `signoff sim` (all 2026-12-23, this layout) | lowgain high takes 17.14-18.07 dB off at 2.44 GHz over the five corners (lg_step, limit 15); low-gain P1dB -18.30 dBm at tt (limit -20; -23.38 in high gain), -16.71 to -21.35 dBm at the other corners (printed); low-gain NF 11.08-16.58 dB (limit 18), S11 -15.45 dB worst (limit -7); settling 79.1 ns at tt (lgsettle, limit 1 us); the fault mode_gates_inverted caught by lg_step (-17.1 to -18.1 dB at the five corners, release run) | handled: the pin, the finger groups and lna_mode drawn (issue 14) |
| C6 hot-corner gain with the coils' metal tempco | `make coil-tempco` (outside CI, extracted), issue 18's circuit | with each coil's R at +0.39 %/K (2026-12-23): ac gain 11.90 dB and main 11.61 dB at ss_hot_cap_low (12 dB; 13.38 and 13.08 dB with Q held), main 12.04 dB at ss_hot; before the push-pull stage main was 12.08 dB there | open: recorded, not a row (the specification holds Q); in signoff/pending as coil_tempco_hot_gain, for a gm-holding bias (docs/notes/coil-tempco-sensitivity.md) |
| C7 the drawn core breaks the antenna rules | `make antenna` in `make check` (Magic's antennacheck with its debug flag, on each drawn cell); tests/test_views.py on cells drawn at test time | the six gates over 400 (lna_bank met4 705.9, 663.0, 620.1; lna_bias met4 549.9, met3 878.3, 469.9) mended by a diode at each logic pin, XMCD's gate on its own drain, a met4 jumper on XMTCR's riser: 0 violations on lna_core and lna_trsw | handled (docs/notes/layout-antenna-c7.md, antenna-check-silent.md) |
| Q1 steering by gate level pushes M1 out of saturation | ac and aclg at every corner (`make char`) | steered by width at one gate level: 25 um on in both modes at vcas, so M1's current and match stay put: supply power 29.49 / 29.49 mW high / low gain at tt (24.51-34.67 mW, equal within 0.01 mW, at every corner), S11 in low gain -15.45 dB worst; the step 17.14-18.07 dB over the corners, near 20 log(14/2) = 16.9 dB at each (the plan's width ratio) | handled |
| Q2 a low-gain P1dB of -15 dBm needs attenuation ahead of M1 | p1dblg at the five corners (`make char`; the row lg_p1db is judged at tt) | -18.30 dBm at tt against the row's -20 dBm with no attenuator, and no shunt at g; the low-gain P1dB is 4.9 dB over high gain's, as the plan foresaw (M1 and the cascodes' headroom compress first) | handled: the row met without attenuation; a larger input needs the receiver's later gain steps |
| Q3 `lg` already names the RF net between the switch and Lg | tests/test_views.py (the stub against its subcircuit); lvs of lna_core; every bench through benches/fixture.inc | the pin is `lowgain`, after tx on lna and lna_core (views/lna_core.v, LEF: 13 pins); the fixture holds it low through 1 kohm; every locked row holds with it low | handled |
| Q4 an analog configuration needs a locked limits file of its own name | `signoff run signoff/lna_trsw.toml` (lock) | the lock gained lna_trsw.limits.toml; the project's copy is equal, and the lock check passes with the project's own rows (tx_swing, tx_stress) beside the locked one | handled |
| Q5 one stub for lna describes a macro with no layout | tests/test_views.py; the lef check of both configurations | one stub per drawn macro (views/lna_core.v, views/lna_trsw.v), each LEF named in its cell's entry; the datasheet says what the integrator joins (the coils, the g strap, the ant and lg leads) | handled |
| D1 the high-gain compression is the pair's, not the followers' | compress at tt and ss_hot (`make compress`, schematic; benches/blocks/lna_compress.sp, tests/test_compress.py), before and after the rebuild; the two output stages compared (ac noise p1db tran stab, schematic, tt and ss_hot; docs/notes/s2d-output-stage-choice.md) | before: the pair compresses first at tt (own 1 dB point -22.73 dBm), the input stage at ss_hot (-21.99 dBm); the class-A followers took 0.10 dB of the LNA's 1 dB at the P1dB. After (push-pull followers, 1.56 mA each): the output stage is within 0.02 dB of its small-signal gain at the P1dB and within 0.05 dB at -5 dBm, its own 1 dB point at least 17.8 dB (tt) / 16.9 dB (ss_hot) beyond the first stage's (plan: 2 dB; a lower bound, the pair's swing); P1dB -22.96 dBm at tt (release, extracted; -23.38 before) | handled: the output stage sized to the pair's limit; the input stage is the first at ss_hot, recorded (docs/notes/compression-budget.md) |
| D2 the model's transmit gain in low gain is off by the step | the model bench in the release run (tx_err_db at the five corners); tests of the fit (tests/test_model.py) | the low-gain sets' iso_db is iso's lg_rx_tx_db, the low-gain receive gain over the transmit gain with lowgain high (67.51 dB at tt; 85.08 dB before); the model's transmit gain against the transistors' in both modes: 0.019 / 0.020 / 0.021 / 0.023 / 0.023 dB at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low (17.60 dB in low gain on the former sets) | handled (docs/notes/model-lowgain-transmit.md) |
| D3 the tuning margin at ss_hot halved with the finger split | ac at the five corners, extracted, before and after XCT's re-trim; step_mismatch | with the new stage and XCT at 17.71 um: 10.0 MHz at ss_hot; XCT at 17.64 um: tune_center 1.20 / 4.20 / 3.62 / 0.58 / 4.40 MHz at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low (issue budget 10 MHz); top step 39.08 MHz at tt, 38.94-39.19 MHz in the 20 samples (limit 40) | handled (docs/notes/tank-extracted-trim.md) |
| D4 the README's main command fails on a fresh clone | tests/test_probes.py in `make test` (every device probe and noise group in benches/ and benches/blocks/ against the schematic); `signoff sim signoff/lna.toml txsig margins noiseshare --schematic --corner tt` and the block benches; `make` on the clean clone of CI | margins, noiseshare and blk_lna_input name the finger groups (XM2A + XM2B) and lna_mode's devices; noiseshare finds 0 of F-1 in no group (was 18%); the test names each probe that reaches no device and each MOS or resistor in no group | handled (docs/notes/probes-after-finger-split.md) |
| S5 step 6's power ledger landed on its row, on stale baselines | blk_lna_bias at the five corners (schematic) before and after; tran pdc_mw in the release run (extracted) | ledger at tt: bias 0.251, cascode 3.494, s2d tail 3.506, output stage 3.118 mA: 10.370 mA (budget 10.5), 18.67 mW, against the transient's 18.66 mW (power_mcu, limit 20); 15.76-21.66 mW over the five corners (plan: no corner above 26); NF 2.52 dB at tt (plan line 2.65), baselines from issue 14's CI run | handled |

## Gain peak, tank and bank per code

From issue 18's release run (benches/post.py ac, extracted core, tt). ctank is the tank's
capacitance at its own resonance from the slope of its susceptance; cbank and qbank are the
drawn bank alone, through its straps, at 2.44 GHz.

| code | fpk GHz | ftank GHz | gain at 2.44 GHz dB | gain at its peak dB | cbank fF | qbank | ctank fF |
|---|---|---|---|---|---|---|---|
| 0 | 2.5492 | 2.5565 | 14.79 | 16.14 | 217.2 | 86.9 | 1044 |
| 1 | 2.5101 | 2.5151 | 15.54 | 16.19 | 251.8 | 88.4 | 1080 |
| 2 | 2.4736 | 2.4762 | 16.04 | 16.21 | 285.9 | 88.7 | 1117 |
| 3 | 2.4388 | 2.4393 | 16.21 | 16.21 | 320.0 | 90.5 | 1152 |
| 4 | 2.4057 | 2.4040 | 15.99 | 16.18 | 354.1 | 90.2 | 1189 |
| 5 | 2.3736 | 2.3697 | 15.44 | 16.14 | 388.7 | 92.5 | 1225 |
| 6 | 2.3437 | 2.3379 | 14.69 | 16.08 | 422.3 | 93.6 | 1261 |
| 7 | 2.3146 | 2.3069 | 13.81 | 16.00 | 456.4 | 95.1 | 1297 |
