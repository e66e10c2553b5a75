# Design review: the findings and the runs that answer them

The plan's review (the architecture's companion, "Design review of the plan", findings R1 to
R14), the review of the first landing (B1 to B8, in the corners-and-drawn-core issue) and the
review of the next issues' plan (P1 to P5) each name a fault; this table names, for each, the
run of this project that shows it handled, its figure, and its status: handled, open (a run
shows it is not yet answered) or pending (not built yet, with the reason). The second review's
two cases are in doc/design_review.rst.

Unless a row says otherwise the run is `signoff run signoff/lna.toml` on 2026-12-22, every row
bench on the extracted core (lna_core drawn by layout/lna_core.py, capacitance-only extraction;
lna_trsw and the coils as schematics), at the five locked corners. "schematic" marks a run with
`--schematic`, which needs the schematic's device names.

| finding | run | figure | status |
|---|---|---|---|
| R1 tank that cannot tune over the corners | ac at every corner; the two crossings (`make crossings`) | tune_center 0.74 / 4.84 / 3.65 / 1.50 / 4.49 MHz at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low (limit 20; 15.2 MHz to spare), 0.0 and 8.9 MHz at the crossings; Ld 3.7 nH, tank 1045-1297 fF at tt | the rows are met with margin; the tank's MIM share (about 80-90%) stays above the plan's 65% (open, docs/notes/tank-mim-share.md) |
| R2 gain peak moves less than the tank | ac at tt: fpk_cK_ghz against ftank_cK_ghz | peaks 2.5506-2.3141 GHz (237 MHz) for tank resonances 2.5558-2.3065 GHz (249 MHz): 95% (plan: >= 80%) | handled |
| R3 gate bias resistor noise | noiseshare at tt and ss_hot (schematic) | share_rg 0.008 and 0.010 of F-1 (budget 0.01): 110 kohm res_high_po in four strips | handled |
| R4 second stage's noise left out | noise at every corner; noiseshare at tt and ss_hot (schematic) | NF 2.66 dB at tt, 3.68 dB worst (ss_hot_cap_low), limit 5.0; s2d 0.174 + followers 0.071 of F-1 at tt (budget 0.20 + 0.02), 0.323 + 0.143 at ss_hot | handled for NF; the followers' own line is over its budget |
| R5 floating bias ports, no tail headroom | margins at every corner (schematic) | Vds - Vdsat at ss_cold: tail 0.209 V, tail cascode 0.097 V, sinks 0.214 V; least over the corners: tail cascode 0.053 V (ss_hot), tail 0.060 V (ss_hot_cap_low) | handled (docs/notes/bias-tail-headroom.md) |
| R6 NF referred to the wrong source temperature | tests/test_meas.py NoiseMethod (`make test`) | the matched 3 dB pad reads 3.48 dB at 85 C and 2.55 dB at -40 C | handled |
| R7 "alter, reset" simulated one code eight times | ac at tt | eight distinct peaks 2.5506 ... 2.3141 GHz; code 0 run again after the others repeats its sweep exactly (or the run is void) | handled |
| R8 tank current through the bond wire | ac: vdd_ripple_mv; stab: mu_min | on-chip vdd ripple 7.4 mV at tt for a -25 dBm tone (8.7 at ff_cold); mu_min 2.61 (ff_cold) to 3.24, 0.1-10 GHz, every code | handled |
| R9 ss_hot gain allowance | ac: gain_tank_db, gain_s2d_db | tank +26.78 / +25.72 dB, s2d and followers -10.44 / -11.31 dB at tt / ss_hot: a drop of 1.93 dB (limit 3 dB) | handled, with plain mirrors and the coils' Q held. Sensitivity run with the coils' metal tempco (`make coil-tempco`, outside CI, extracted): the gain falls 1.48 dB more at ss_hot and ss_hot_cap_low, all between antenna and tank; every row would hold, main by 0.20 dB at ss_hot_cap_low (docs/notes/coil-tempco-sensitivity.md) |
| R10 followers' current rule and power | tran pdc_mw and p1db at tt | 29.22 mW (limit 32), -23.05 dBm (limit -25) | handled |
| R11 transmit mode judged only in small signal | txsig at every corner (schematic); iso | v(g) 0.162 V peak at worst (ss_hot_cap_low; plan 0.2 V); largest transistor voltage 1.973 V (ff_cold, a bank switch at the on-chip supply; limit 1.98); Ztx 15.6 + j159 ohm at tt; rx - tx 84.0 dB least | handled (B4) |
| R12 AC-coupled pair settled unevenly | tran: settle_ns | 1927 ns at ss_cold, 1267-1557 ns elsewhere, found in the run; gain measured after it | handled (the method); the wake-up is M1's gate RC (B8) |
| R13 mirror input headroom at ss_cold | tran: iref_headroom_v | 0.411 V at ss_cold, 0.389 V least (ss_hot); limit 0.25 V | handled |
| R14 model sampled the carrier too slowly | `make model-tb` (model/lna_model_tb.sv under Verilator, on each committed parameter set) | the model runs on the complex envelope about 2.44 GHz at 8 GS/s with each code's pole placed by impulse invariance: the tone gain at each code's f0 equals g0 within 0.0002 dB and the gain at 2.44 GHz equals the continuous bandpass equivalent within 0.013 dB (ss_cold; 0.0033 dB at tt), on all five corners' sets, 25 of 25 checks each (no f0 error to show; the unwarped biquad's 73 MHz does not arise) | handled |
| B1 plain runs not in the kit's mode | .spiceinit at the root; margins at tt (schematic) | M1 3.494 mA, tail 3.499 mA, sinks 4.517 mA (budgets 3.5 / 3.5 / 4.5) in signoff's own run; notes input-replica-finger.md, bias-m1-replica.md corrected | handled |
| B2 tuning held by 2 to 3 MHz | ac at every corner and the crossings | 4.84 MHz worst (15.2 MHz to spare against the issue's 8); tune_low 2.3141 GHz, tune_high 2.5506 GHz, top step 39.40 MHz at tt (39.31-39.50 in 20 samples); re-trimmed on the extracted core (docs/notes/tank-extracted-trim.md) | handled |
| B3 series resistance of the input loop | noiseshare at tt (schematic); ac's bank probe | lna.spice carries M1's gate poly 3.35 ohm, its gate metal 0.57 ohm, the s strap 0.01 ohm and 1 pH, each derived from the drawn widths and lengths: share_lines 0.065 of F-1 at tt; bank Q with its 0.22 ohm of straps 60.6 least (ss_hot, code 7), 86.6-94.9 at tt | handled |
| B4 transmit mode overstressed the shunt switch | txsig at every corner (schematic) | 1.973 V at most, at ff_cold (was 2.016 V): the switch gate is held at 0.92 vdd (docs/notes/trsw-gate-overstress.md) | handled |
| B5 output balance at tt only | ac at every corner | schematic: within 1 dB and 5 deg at all five corners (docs/notes/s2d-imbalance-in-lna.md); extracted: -0.34 dB / -0.9 deg at tt, -0.97 dB / -11.0 deg at ss_hot, -0.45 / -7.8 at ss_cold, -0.58 / +2.0 at ff_cold, -0.96 / -5.6 at ss_hot_cap_low | open on the drawn core: the phase misses at three corners (docs/notes/s2d-balance-extracted.md) |
| B6 row benches probe the core's insides | every row bench | ac, noise, iso, p1db, tran, stab read the core's ports only and run on the extracted core; device probes in margins, noise shares in noiseshare, core nets in txsig, all `--schematic`; bank C and Q from the drawn bank listed as its own cell | handled |
| B7 block benches copied per corner | `make blocks`; `make crossings` | one deck a block (benches/blocks/*.sp) in benches/blocks/blocks.toml, run at any corner | handled |
| B8 wake-up and receive after transmit | rxtx at tt; tran settle_ns | wake-up 1267-1927 ns; receive after transmit within 1 dB after 585 ns and within 0.05 dB after 1440 ns (rxtx, extracted, tt) | measured; not shortened (docs/notes/rxtx-recovery.md) |
| P1 tune-bit fault could not be caught | `signoff run signoff/lna.toml` faults; tests PeakAndSteps | tune_bits_swapped fails tune_step (caught); a swapped order gives 185 MHz either way in the test | handled |
| P2 benches probe the core's insides | as B6 | as B6 | handled |
| P3 the model's fault not caught by its row | `signoff run signoff/lna.toml` faults; the model bench | the parameter sets are committed (model/params/, `make model-params`); the model bench compares them with fresh transistor runs and never refits. The planted slip steering_split_reverted (the split back at 12/13 um in schematic and drawing) lowers each code's gain by 1.33-1.50 dB while gain, NF and S11 hold: in signoff's fault run of the release (`signoff run signoff/lna.toml --release`, 2026-12-23) gain_err_db is 1.37 to 1.51 dB at the five corners, so model_agreement fails and the fault is caught | handled |
| P4 centre-frequency gain read two ways | the model bench (benches/model.py); tests GainErr (tests/test_model.py) | gain_err_db is the largest over the codes of \|model gain at 2.44 GHz - transistor gain at 2.44 GHz\|, never a peak gain: 0.147 / 0.108 / 0.121 / 0.449 / 0.558 dB at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low (limit 1.0) | handled |
| P5 capacitance-only extraction misses series metal | as B3 | as B3 | handled |

## Gain peak, tank and bank per code

From the same run (benches/post.py ac, extracted core, tt). ctank is the tank's capacitance at
its own resonance from the slope of its susceptance; cbank and qbank are the drawn bank alone,
through its straps, at 2.44 GHz.

| code | fpk GHz | ftank GHz | gain at 2.44 GHz dB | gain at its peak dB | cbank fF | qbank | ctank fF |
|---|---|---|---|---|---|---|---|
| 0 | 2.5506 | 2.5558 | 14.89 | 16.31 | 217.2 | 86.6 | 1045 |
| 1 | 2.5112 | 2.5145 | 15.66 | 16.34 | 251.8 | 88.0 | 1082 |
| 2 | 2.4743 | 2.4757 | 16.17 | 16.35 | 285.9 | 88.2 | 1117 |
| 3 | 2.4393 | 2.4388 | 16.34 | 16.34 | 320.0 | 90.0 | 1154 |
| 4 | 2.4058 | 2.4035 | 16.11 | 16.30 | 354.1 | 89.9 | 1189 |
| 5 | 2.3735 | 2.3693 | 15.54 | 16.25 | 388.7 | 92.3 | 1225 |
| 6 | 2.3434 | 2.3374 | 14.77 | 16.19 | 422.3 | 93.3 | 1261 |
| 7 | 2.3141 | 2.3065 | 13.87 | 16.10 | 456.4 | 94.9 | 1297 |
