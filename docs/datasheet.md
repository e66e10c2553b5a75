# bloom-tank 2.4 GHz tunable receive LNA on SKY130: datasheet

A low-noise amplifier for the receive side of a 2.4 GHz wireless microcontroller, on SKY130's
1.8 V devices. It shares the antenna pin with the transmitter through an on-chip TR switch,
amplifies with an inductively degenerated cascode whose load tank is tuned by a 3-bit
binary-weighted switched MIM bank, and drives a passive image-reject mixer's 60 ohm RF port
differentially through a single-to-differential pair and push-pull source followers (each
follower's sink driven in antiphase from the other side; issue 18). A second mode, low gain
(the `lowgain` pin high), takes about 17.6 dB off for strong signals.

**How to read the figures.** Each figure is marked with what it came from and names its run:

- *extracted*: transistors, with the netlists of both drawn cells, lna_core and lna_trsw,
  extracted from their layouts by signoff (Magic, capacitance only; the series metal that no
  extraction carries, the input loop's and the straps between the two cells, stands in
  spice/lna.spice), and the three coils as lumped models, which stay outside both cells. Every
  figure marked extracted here was read from a run whose cells.spice says "lna_core, extracted by
  Magic" and "lna_trsw, extracted by Magic".
- *schematic*: transistors, with lna_core's and lna_trsw's hand-written schematics. The tank is
  trimmed on the extracted netlist, so on the schematic (no wiring capacitance) the tuning range
  sits about 5% high.
- *model*: the real-number SystemVerilog model (model/lna_model.sv) under Verilator, with the
  committed parameter set of that corner.

Runs named below (all 2026-12-23, on the circuit of issue 18: the push-pull output stage, lna_s2d
redrawn, XCT re-trimmed to 17.64 um):

- **release**: `signoff run signoff/lna.toml --release -j 6` on commit 50cef44, SIGNOFF PASS:
  every row at its corners with both cells extracted, 20 fixed-seed mismatch samples at tt, the
  four planted faults caught (folder build/signoff/lna: report.json, spec/BENCH/CORNER/post.log,
  the model bench's command.log). On the same commit `signoff run signoff/lna_core.toml
  --release` and `signoff run signoff/lna_trsw.toml --release`, both SIGNOFF PASS. The tables
  "Every row of the specification", the per-code and per-corner tables, the low-gain mode's rows,
  transmit, power and the model's accuracy come from these runs.
- **char**: `make char`, that is `signoff sim signoff/lna.toml ac noise iso p1db nfsweep aclg
  noiselg p1dblg --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 5 --out
  build/char`, on commit d014310 (the commits from it to 50cef44 change only model/params and
  docs/plots), both cells extracted. The model's parameter sets, the plots, the NF sweep and the
  P1dB at the corners where the release runs no p1db come from it. Where both ran a bench at a
  corner (ac, aclg, iso, noise and noiselg at the five, p1db and p1dblg at tt) the figures are
  equal to the last digit.
- **schematic**: `signoff sim signoff/lna.toml ac noise iso stab p1db tran --schematic --corner
  tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 2 --out build/signoff/sch`, the same
  circuit; its rows beside the release's are the bloom-tank README's "Results" table (`python3
  tools/rows_table.py`).
- **margins**: `signoff sim signoff/lna.toml margins noiseshare --schematic --corner
  tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 2 --out build/signoff/margins`, the
  same circuit: devices' currents and Vds - Vdsat, and the noise figure's shares by block.
- **ledger**: `signoff sim benches/blocks/blocks.toml blk_lna_bias --corner C --samples 0`
  (schematic) at each corner, on main at commit 7112315 (before: issue 14's tree, the class-A
  followers) and on this circuit (after).
- **compress**: `make compress` (bench compress, schematic, tt and ss_hot; its figures are in
  docs/notes/compression-budget.md, "With the push-pull output stage").
- **crossings**: `make crossings` on this circuit, outside CI.
- **coil-tempco**: `make coil-tempco` on this circuit, outside CI (ac, noise, iso and stab at the
  five corners, tran at ss_hot and ss_hot_cap_low).

- **make**: the README's main command on a clean clone of 6e0b4a9 (every bench at tt, extracted;
  the schematic benches): rxtx's figures below.

Not run again on this circuit, and named where their figures stand: the drawn switch against its schematic (issue 13:
docs/notes/trsw-drawn-g-load.md); the schematic
probe of vcas during lgsettle (docs/notes/lgsettle-first-run.md); the transmit isolation with the
shunt switch never driven (docs/notes/trsw-fault-not-caught.md).

Corners: tt (tt, 1.80 V, 27 C); ss_hot (ss, 1.62 V, 85 C, res and cap high); ss_cold (ss,
1.62 V, -40 C, res and cap high); ff_cold (ff, 1.98 V, -40 C, res and cap low); ss_hot_cap_low
(ss, 1.62 V, 85 C, res and cap low).

## Views

| view | file | what it is |
|---|---|---|
| schematic | spice/lna.spice (top), spice/lna_core.spice and its five blocks, spice/lna_trsw.spice, spice/coil.spice | hand-written SPICE subcircuits, one block a file |
| layout | layout/lna_core.py with one file a block (`make gds`: build/gds/lna_core.gds); layout/lna_trsw.py (build/gds/lna_trsw.gds) | the two drawn macros, each DRC clean (KLayout's and Magic's decks), LVS-matched and with no antenna violation (`make antenna`) |
| extracted | made by signoff from the layout | what every row is judged on |
| model | model/lna_model.sv, model/params/lna_CORNER.txt | real-number SystemVerilog for the chip's top-level simulations |
| LEF | build/lef/lna_core.lef, build/lef/lna_trsw.lef (`make lef`, not committed) | each drawn macro's abstract, by Magic's `lef write -hide` from its GDS: pins on the drawn labels, everything else obstructed |
| Verilog stub | views/lna_core.v, views/lna_trsw.v | each drawn macro's ports as a module with no body, for a digital top that places them |

The IP has no logic that needs an RTL flow: the tune code, the transmit pin and lowgain are
static levels, and CMOS drivers inside lna_bank, lna_trsw, lna_bias and lna_mode turn them into
switch-gate levels. There is no clocked logic and no Liberty; the digital views are the model and the
macros' port stubs below.

### Views for integration

The chip's top places two drawn macros, lna_core and lna_trsw, and draws what lies between them;
the top-level subcircuit `lna` (spice/lna.spice) is the schematic of that assembly and has no
layout of its own, so it has no LEF and no stub (design review Q5).

**LEF.** `make lef` writes build/lef/CELL.lef for each drawn cell from build/gds/CELL.gds
(tools/magic_views.py, Magic with the kit's magicrc, in a run folder under build/lef/run/).
lna_core.lef (`make lef` on the release's tree, 50cef44): CLASS BLOCK, 419.000 x 256.190 um,
13 pins, li1 to met5 obstructed apart from the pins; signoff's lef check, which
signoff/lna_core.toml points at it, passes (419 by 256.19 um; 13 pins, each on its own net's
metal; 0 pieces of metal under no PIN or OBS) in `signoff run signoff/lna_core.toml --release`
(SIGNOFF PASS). lna_trsw.lef: CLASS BLOCK, 57.700 x 31.700 um, 6 pins; signoff's lef check passes
in `signoff run signoff/lna_trsw.toml --release` (SIGNOFF PASS).

Where lna_core's pins are (um from the macro's lower-left corner, from its LEF):

| pin | layer | where |
|---|---|---|
| vdd | met5 | top edge, x 261.19-307.60 (the sheet over the decoupling: Ld's foot) |
| tank | met5 | top edge, x 309.20-313.20 |
| s | met4 | top edge, x 314.53-333.99 |
| g | met5 | top edge, x 334.60-336.60 |
| outp, outn | met4 | right edge, y 134.25-134.75 (a line from x 358.20) and 135.25-135.75 (from x 360.00); since issue 18 the outputs leave lna_s2d at its axis, so the core's output lines are 22 um longer (docs/notes/layout-s2d-push-pull.md) |
| tune2, tune1, tune0 | met4 | right edge, y 140.25-140.75, 141.25-141.75, 142.25-142.75 |
| iref, tx | met4 | right edge, y 32.75-33.25 and 33.75-34.25 |
| lowgain | met4 | right edge, y 217.49-217.99 |
| vss | met3 | bottom edge, x 0-267.2, y 0-4 |

Where lna_trsw's pins are (um from its lower-left corner, from its LEF); it sits 2 um over
lna_core's top edge with its g pin over the core's (layout/lna_pair.py):

| pin | layer | where |
|---|---|---|
| g | met5 | bottom edge, x 5.445-7.445 (the shunt switch's drain: the g strap down to lna_core's g) |
| lg | met5 | XCS's top plate, x 21.695-51.305, y 17.09-31.70 (to Lg) |
| ant | met3 | XCS's bottom plate, x 21.30-57.70, y 1.30-31.70 (to the antenna pad) |
| tx | met3 | top edge, x 12.45-12.85 |
| vdd | met3 | top edge, x 18.40-19.40 |
| vss | met4 | left edge, y 6.60-9.20 |

What the integrator joins (the specification keeps the coils off the drawn core; their values
are those every row is judged with):

| join | from | to | what it must be |
|---|---|---|---|
| Lg | lna_trsw lg | lna_core g | 11.3 nH, Q 30 at 2.44 GHz |
| g strap | lna_trsw g | lna_core g | the shunt switch's drain on M1's gate: met5, 2 x 2 um in layout/lna_pair.py; lna.spice carries its R and C, and the switch's own shunt wiring, 0.276 ohm in all (plan: 0.3 ohm); the drawn switch puts 32.8 fF on g (plan: 20 fF, missed: docs/notes/trsw-drawn-g-load.md) |
| Ls | lna_core s | vss | 0.6 nH, Q 30; Re(Zin) = wT x Ls, so 0.1 nH of extra lead moves it by about 15% (design review P5) |
| Ld | lna_core tank | lna_core vdd | 3.7 nH, Q 10; its supply end on the vdd pin, where the core's 50 pF of decoupling and the snubber sit |
| ant lead | the antenna pad | lna_trsw ant | 50 ohm, shared with the transmitter; lna.spice carries a met3 lead of 6 x 10 um |
| lg lead | lna_trsw lg | Lg | as short as Lg's placement allows; its R adds to Lg's loss; lna.spice carries a met5 lead of 10 x 10 um |
| tx | the chip's logic | lna_core tx and lna_trsw tx | one static level to both |
| tune2..0, lowgain, iref, outp, outn, vdd, vss | as "Ports and pin behaviour" below | lna_core | vss is one net with the substrate in both macros |

**Verilog stubs.** views/lna_core.v and views/lna_trsw.v declare each macro's ports in its
subcircuit's order, tune2..0 and tx as `input wire`, every other pin (analog and supply) as
`inout wire`, and nothing else. tests/test_views.py compares each with its subcircuit
(tools/stub_ports.py) in `make test`; a stub with a port left out, with two ports swapped, or
garbled, and a missing file, fail it.

**Antenna rules.** signoff's drawn checks leave antennas out, so `make antenna` runs Magic's
antenna check (the kit's rules: partial model, 400 on each metal's sidewall area over the gate
area) on each drawn cell. lna_core and lna_trsw: 0 violations (`make antenna`, 2026-12-23, after
lna_s2d's redrawing and again after XCT's re-trim: docs/notes/layout-s2d-push-pull.md and
docs/notes/tank-extracted-trim.md; not part of the release, whose drawn checks leave antennas out;
Magic prints violations only with its debug flag set, which the check sets:
docs/notes/antenna-check-silent.md). The six gates that design review C7 found over 400 were
mended: the kit's n+ / pwell diode (0.72 um2) at the tune2, tune1, tune0 and tx pins (lowgain,
added later, carries one too), XMCD's gate tied to its own drain, and a met4 jumper on XMTCR's gate
riser (docs/notes/layout-antenna-c7.md). The diodes also protect the chip's route to those pins:
Magic's LEF gives them ANTENNADIFFAREA 0.72. Its ANTENNAGATEAREA there (0.909 on each tune pin,
1.32 on tx, 1.17 on lowgain; the release tree's LEF) counts the diode's 0.72 um2 as gate as well;
the gates themselves are 0.189 um2 (each tune input's first inverter), 0.60 um2 on tx (lna_bias's
vcas pull-down, 0.15, and lna_mode's two NORs) and 0.45 um2 on lowgain. g carries M1's 30 um2 of
gate and no diode (a diode there would add capacitance and noise at the LNA's input); lna_trsw's
shunt-switch drain puts diffusion on g once the strap joins them.

## Ports and pin behaviour

| pin | direction | behaviour |
|---|---|---|
| ant | RF in/out | the antenna pin, shared with the transmitter; 50 ohm system. Receive: matched by the series MIM network and Lg (S11 below). Transmit: the shunt switch grounds the LNA's gate and the pin looks like 13-21 ohm + j144-153 ohm (below) |
| outp, outn | RF out | differential output into the mixer's RF port (60 ohm differential, about 100 fF a side of wiring). DC-coupled at the source followers' level (0.66 V at tt; 0.44 / 0.41 / 0.91 / 0.48 V at ss_hot / ss_cold / ff_cold / ss_hot_cap_low: blk_lna_bias's out_dc_v, the ledger's runs on this circuit, schematic); the mixer couples on its side. Push-pull followers: each output's sink is driven in antiphase from the other side, 1.56 mA DC each at tt. outp is in phase with the tank |
| tune2, tune1, tune0 | static CMOS in | the tank bank's bits, tune2 the most significant; high = bit on = its MIMs switched onto the tank, lowering the gain peak. Code 0 is the highest band, code 7 the lowest. No DC in either state |
| tx | static CMOS in | high: transmit mode. The TR switch's shunt nfet (its gate driven to 0.92 vdd) grounds M1's gate and the cascode gate is pulled to vss; low: receive |
| lowgain | static CMOS in | the gain mode: low = the specification's mode (every locked row is judged there); high = low gain, about 17 dB less (the tank cascode's switched finger group off, the steering cascode's on: 25 um of cascode on in both modes, so M1's bias and the input match stay put). In transmit (tx high) both switched groups are off whatever lowgain is. No DC in either state; an antenna diode at the pin, as on tune2..0 and tx. Its own table below ("Low-gain mode") |
| iref | current in | a 50 uA reference flowing into the pin (an NMOS mirror input at Vgs + about 0.25 V); the bias needs no start-up circuit |
| vdd, vss | supply | 1.62-1.98 V; the load coil Ld returns to vdd outside the core, with 50 pF of on-core decoupling and an RC snubber at its foot |

The coils are off-core lumped parts: Lg 11.3 nH and Ls 0.6 nH with Q = 30, Ld 3.7 nH with
Q = 10 at 2.44 GHz (spice/coil.spice, as the specification states them: Q held at every
temperature; see "Coil temperature coefficient" below).

## Operating conditions

| item | range |
|---|---|
| supply | 1.62 to 1.98 V on 1.8 V devices |
| temperature | -40 to 85 C |
| reference | 50 uA into iref |
| source | 50 ohm antenna |
| load | 60 ohm differential (the mixer's RF port) and 100 fF from each output to ground |
| coils | Lg 11.3 nH, Ls 0.6 nH (Q 30), Ld 3.7 nH (Q 10) |

## Every row of the specification

Printed by `python3 tools/datasheet_table.py build/signoff/lna` from the release run (the
locked rows, then the low-gain mode's rows of the project's own and its printed figures):

Every locked row of the specification (signoff/lna.limits.toml) from the runs in build/signoff/lna (benches ac, aclg, iso, lgsettle, lgstep, model, noise, noiselg, p1db, p1dblg, stab, tran; 2026-12-23). Each figure is marked with its netlist: ext = lna_core and lna_trsw extracted from their layouts (capacitance only), the coils lumped; sch = their schematics; model = the SystemVerilog model. 'none': the bench was not run there or its run is void. Worst and margin are over the corners the row is judged at; a negative margin is a miss; stretch rows gate nothing.

| row | what | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_cap_low | worst | margin |
|---|---|---|---|---|---|---|---|---|---|
| nf | noise figure at 2.44 GHz, best tune code | <= 5 dB | 2.523 ext | 3.473 ext | 1.903 ext | 1.771 ext | 3.584 ext | 3.584 | 1.416 |
| gain | gain at 2.44 GHz, best tune code | >= 12 dB | 16.21 ext | 13.86 ext | 17.52 ext | 18.16 ext | 13.38 ext | 13.38 | 1.38 |
| s11 | worst S11 from 2.40 to 2.48 GHz, best tune code | <= -7 dB | -16.83 ext | -14.26 ext | -15.19 ext | -20.11 ext | -17.58 ext | -14.26 | 7.257 |
| tune_center | distance from 2.44 GHz to the nearest gain peak of any tune code | <= 20 MHz | 1.201 ext | 4.195 ext | 3.618 ext | 0.582 ext | 4.401 ext | 4.401 | 15.6 |
| tune_low | lowest gain-peak frequency over the tune codes | <= 2.34 GHz | 2.315 ext |  |  |  |  | 2.315 | 0.02539 |
| tune_high | highest gain-peak frequency over the tune codes | >= 2.54 GHz | 2.549 ext |  |  |  |  | 2.549 | 0.00922 |
| tune_step | largest gain-peak step between adjacent tune codes | <= 40 MHz | 39.08 ext |  |  |  |  | 39.08 | 0.923 |
| isolation | receive gain over transmit-mode gain at 2.44 GHz, best tune code | >= 30 dB | 85.12 ext | 82.25 ext | 86.11 ext | 87.85 ext | 81.52 ext | 81.52 | 51.52 |
| p1db | input 1 dB compression at 2.44 GHz from a stepped transient, best tune code | >= -25 dBm | -22.96 ext |  |  |  |  | -22.96 | 2.043 |
| power | supply power in receive mode, from a transient | <= 32 mW | 18.66 ext |  |  |  |  | 18.66 | 13.34 |
| main_tt | whole circuit from power-up: transient gain of a -40 dBm 2.44 GHz tone, best tune code | >= 12 dB | 15.88 ext |  |  |  |  | 15.88 | 3.878 |
| main | whole circuit from power-up: transient gain of a -40 dBm 2.44 GHz tone, best tune code, every corner | >= 12 dB | 15.88 ext | 13.48 ext | 17.16 ext | 17.86 ext | 13.08 ext | 13.08 | 1.08 |
| stability | least Rollett mu (antenna port to differential output) over the stab bench's sweep, 0.1 to 20 GHz, every tune code | >= 1 | 1.962 ext | 1.725 ext | 1.915 ext | 2.542 ext | 1.801 ext | 1.725 | 0.725 |
| gain_mismatch | gain at 2.44 GHz, best tune code, in each of 20 fixed-seed mismatch samples | >= 12 dB | 15.78 .. 16.74 ext (20 samples) |  |  |  |  | 15.78 | 3.776 |
| step_mismatch | largest tuning step in each of 20 fixed-seed mismatch samples | <= 40 MHz | 38.94 .. 39.19 ext (20 samples) |  |  |  |  | 39.19 | 0.811 |
| model_agreement | largest \|model - transistors\| gain at 2.44 GHz over the tune codes | <= 1 dB | 0.2009 model/ext | 0.198 model/ext | 0.2109 model/ext | 0.6204 model/ext | 0.6616 model/ext | 0.6616 | 0.3384 |
| nf_tt (stretch) | noise figure at 2.44 GHz, best tune code (stretch) | <= 3.5 dB | 2.523 ext |  |  |  |  | 2.523 | 0.9767 |
| iip3 (stretch) | IIP3 of the model, its third-order term fitted to the transistor compression run (stretch) | >= -15 dBm | -13.41 model/ext |  |  |  |  | -13.41 | 1.592 |

The low-gain mode (lowgain high) from the same runs: the project's own rows (signoff/lna.toml, not locked; each judged at its corners) and the mode's printed figures. Marks as above; an empty cell: not judged there.

| row | what | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_cap_low | worst | margin |
|---|---|---|---|---|---|---|---|---|---|
| lg_step | gain step: high-gain gain minus low-gain gain at 2.44 GHz, best tune code | >= 15 dB | 17.61 ext | 17.82 ext | 17.72 ext | 17.17 ext | 18.09 ext | 17.17 | 2.168 |
| lg_p1db | input 1 dB compression in low gain at 2.44 GHz from a stepped transient, best tune code | >= -20 dBm | -18.26 ext |  |  |  |  | -18.26 | 1.742 |
| lg_s11 | worst S11 in low gain from 2.40 to 2.48 GHz, best tune code | <= -7 dB | -19.65 ext | -15.46 ext | -17.26 ext | -22.17 ext | -19.09 ext | -15.46 | 8.464 |
| lg_nf | noise figure in low gain at 2.44 GHz, best tune code | <= 18 dB | 13.51 ext | 16.05 ext | 11.85 ext | 10.99 ext | 16.43 ext | 16.43 | 1.567 |
| lg_shift | distance between the best code's gain peaks in low gain and in high gain | <= 10 MHz | 8.915 ext |  |  |  |  | 8.915 | 1.085 |
| lg_settle | after lowgain toggles either way, the time until the output tone stays within 1 dB of its final level (the larger of the two) | <= 1000 ns | 79.1 ext |  |  |  |  | 79.1 | 920.9 |
| lgstep.gain_lg_db | gain at 2.44 GHz in low gain, best code | printed (dB) | -1.403 ext | -3.962 ext | -0.1972 ext | 0.995 ext | -4.706 ext | | |
| lgstep.gain_hg_db | gain at 2.44 GHz in high gain, best code (the same run) | printed (dB) | 16.21 ext | 13.86 ext | 17.52 ext | 18.16 ext | 13.38 ext | | |
| aclg.pdc_hg_mw | supply power in high gain (operating point) | printed (mW) | 18.66 ext | 15.76 ext | 15.87 ext | 21.65 ext | 16.67 ext | | |
| aclg.pdc_lg_mw | supply power in low gain (operating point) | printed (mW) | 18.66 ext | 15.76 ext | 15.87 ext | 21.66 ext | 16.68 ext | | |
| iso.rx_tx_lg_db | receive gain over transmit gain with lowgain high | printed (dB) | 85.12 ext | 82.25 ext | 86.11 ext | 87.85 ext | 81.52 ext | | |
| iso.lg_rx_tx_db | low-gain receive gain over transmit gain, both with lowgain high (the low-gain model set's iso_db) | printed (dB) | 67.51 ext | 64.44 ext | 68.39 ext | 70.69 ext | 63.44 ext | | |

The project's own rows outside the low-gain mode, and the locked rows of the two drawn cells'
configurations, from the same release (worst over the row's corners; extracted where not named):

| row | configuration | limit | figure | where | margin |
|---|---|---|---|---|---|
| power_mcu (issue 18) | signoff/lna.toml | tran.pdc_mw <= 20 mW at tt | 18.663 mW | tt | 1.337 mW |
| tx_swing | signoff/lna_trsw.toml | v(g) <= 0.2 V peak under +10 dBm from the transmitter | 0.1806 V (0.077-0.181 over the five corners) | ss_hot_cap_low | 0.019 V |
| tx_stress | signoff/lna_trsw.toml | no transistor beyond 1.98 V | 1.9766 V (XM2B, the switched tank group, gate to drain) | ff_cold | 0.0034 V |
| isolation (locked) | signoff/lna_trsw.toml | >= 30 dB | 97.65 dB (97.65-100.26) | ss_hot | 67.65 dB |
| nf (locked) | signoff/lna_core.toml | <= 5 dB | 2.580 / 3.510 / 1.947 / 1.824 dB at tt / ss_hot / ss_cold / ff_cold | ss_hot | 1.490 dB |

power_mcu is printed by signoff's own table (build/signoff/lna/spec/table.md, and report.json's
spec.power_mcu); tools/datasheet_table.py prints the lg_ rows alone among the project's rows, so
its line here is copied from that table, not generated. In signoff/lna_trsw.toml the switch is
extracted and the core is its schematic, with ss_hot_cap_low added to the lock's four corners; in
signoff/lna_core.toml the core is extracted and the switch is its schematic. tx_stress has 3.4 mV
to spare at ff_cold. txsig has read the switched groups' gates among its stress pairs since
design review D4 (commit ac7d2ef), and XM2B's gate to drain is now the worst pair; the release of
issue 13 had 1.973 V there, at a bank switch.

The stability row sweeps 0.1 to 20 GHz (design review C1; the wider sweep can only find a lower
mu): at every corner the least mu lies at the sweep's top end, code 7, still falling there (stab
prints mu_min_at_top = 1), and the coils' lumped model, which has no self-resonance, bounds what
the sweep's upper part means. The planted faults, each rerun at its row's corners, were all caught:
tune_bits_swapped fails tune_step (166.47 MHz), mode_gates_inverted fails lg_step (-18.09 to
-17.17 dB), steering_split_reverted fails model_agreement (1.24-1.48 dB), s2d_sink_drive_same_side
(issue 18: each sink's MIM from its own side's drain) fails gain (-1.12 to 5.83 dB);
bank_missing_via fails lna_core's lvs and trsw_gate_undriven fails tx_swing (4.80-5.49 V).

## Gain, centre frequency and bank Q at every code

Extracted, tt (release, ac bench; the char run gives the same figures): each code's gain peak
(parabola through the top three points of the 2 MHz sweep), the tank's own resonance, the gain
at 2.44 GHz and at the peak, the bank's capacitance and Q at 2.44 GHz through its drawn straps,
the whole tank's capacitance. The last column is the model's half-power bandwidth from its
parameter set lna_tt.txt, fitted to the char run, whose f0 and g0 are the first and fourth
columns (equal to the digits shown).

| code | gain peak GHz | tank GHz | gain at 2.44 GHz dB | gain at peak dB | bank fF | bank Q | tank fF | model bw MHz |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.5492 | 2.5565 | 14.79 | 16.14 | 217.2 | 86.9 | 1044 | 342.6 |
| 1 | 2.5101 | 2.5151 | 15.54 | 16.19 | 251.8 | 88.3 | 1080 | 336.0 |
| 2 | 2.4736 | 2.4762 | 16.04 | 16.21 | 285.9 | 88.7 | 1116 | 330.1 |
| 3 | 2.4388 | 2.4392 | 16.21 | 16.21 | 320.0 | 90.5 | 1152 | 324.9 |
| 4 | 2.4057 | 2.4040 | 15.99 | 16.18 | 354.1 | 90.2 | 1188 | 320.5 |
| 5 | 2.3736 | 2.3697 | 15.44 | 16.14 | 388.7 | 92.5 | 1225 | 316.5 |
| 6 | 2.3437 | 2.3378 | 14.69 | 16.08 | 422.3 | 93.6 | 1260 | 313.1 |
| 7 | 2.3146 | 2.3069 | 13.81 | 16.00 | 456.4 | 95.1 | 1297 | 310.2 |

The least bank Q over the codes at each corner (release, ac): 86.9 (tt), 60.6 (ss_hot), 81.5
(ss_cold), 87.2 (ff_cold), 76.8 (ss_hot_cap_low).

![Gain at each tune code, tt](plots/gain_codes.png)

The gain peaks at each corner (release, ac, extracted; code 7 .. code 0), the best code, and the
gain split at it (incident wave to tank, tank to output: ac's gain_tank_db and gain_s2d_db):

| corner | peaks GHz | largest step MHz | best code | gain at 2.44 GHz dB | distance to 2.44 GHz MHz | incident to tank / tank to output dB |
|---|---|---|---|---|---|---|
| tt | 2.3146 .. 2.5492 | 39.08 | 3 | 16.21 | 1.20 | 26.42 / -10.21 |
| ss_hot | 2.1980 .. 2.4358 | 39.79 | 0 | 13.86 | 4.20 | 25.31 / -11.45 |
| ss_cold | 2.1970 .. 2.4364 | 40.00 | 0 | 17.52 | 3.62 | 27.03 / -9.51 |
| ff_cold | 2.4406 .. 2.6702 | 38.04 | 7 | 18.16 | 0.58 | 27.06 / -8.90 |
| ss_hot_cap_low | 2.4444 .. 2.6605 | 35.57 | 7 | 13.38 | 4.40 | 25.15 / -11.77 |

The tuning span and step are rows at tt only (the specification); each corner holds a code
within 4.4 MHz of 2.44 GHz (the plan asked 10 MHz after the re-trim, design review D3:
docs/notes/tank-extracted-trim.md). The largest step at ss_cold is 40.00 MHz, at the locked
step's value, where no row judges it; at tt it is 39.08 MHz and over the 20 mismatch samples
38.94-39.19 MHz.

## Noise figure, S11 and gain against frequency

![Noise figure at the best code](plots/nf.png)

Extracted, char run (nfsweep, the noise bench's method over 2.30-2.60 GHz at the best code, 10 MHz
steps, read by tools/datasheet_plots.py; the points at 2.44 GHz are the noise bench's, equal in
the release): NF at 2.44 GHz 2.52 / 3.47 / 1.90 / 1.77 / 3.58 dB at tt / ss_hot / ss_cold /
ff_cold / ss_hot_cap_low; the worst over 2.40-2.48 GHz 2.56 / 3.54 / 1.94 / 1.80 / 3.66 dB.

Where the noise comes from (margins run, noiseshare, schematic; each block's share of F - 1,
F - 1 = 0.755 at tt, NF 2.44 dB there): M1 0.307, Lg 0.120, the s2d pair 0.134, the antenna and lg
leads 0.069, the push-pull followers 0.055, the tank 0.051, the rest (gate poly, shunt switch, Ls,
bias) 0.020; at ss_hot_cap_low, the worst corner, F - 1 = 1.460 with the followers at 0.229 and
the pair at 0.395.

![S11 at the best code](plots/s11.png)

Extracted, release (ac): the worst S11 over 2.40-2.48 GHz at the best code -16.8 / -14.3 / -15.2
/ -20.1 / -17.6 dB at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low.

Output balance at 2.44 GHz, best code (release, ac, extracted): outp/outn -0.11 dB / -0.03 deg
(tt), -0.07 dB / -1.06 deg (ss_hot), -0.03 dB / -0.61 deg (ss_cold), -0.18 dB / +0.44 deg
(ff_cold), -0.19 dB / -0.88 deg (ss_hot_cap_low). The plan asks 1 dB and 5 deg at every corner
on the drawn core: met, with the push-pull stage's symmetric crossing
(docs/notes/layout-s2d-push-pull.md).

## Compression and IIP3

![Gain against input power](plots/compression.png)

| corner | P1dB dBm (extracted, char run, p1db) | small-signal gain of the run dB | model IIP3 dBm (model bench, release) | model IIP3 from a1/a3 dBm (its parameter set) |
|---|---|---|---|---|
| tt | -22.96 | 15.88 | -13.41 | -13.32 |
| ss_hot | -23.20 | 13.47 | -13.66 | -13.57 |
| ss_cold | -23.40 | 17.16 | -13.86 | -13.77 |
| ff_cold | -23.83 | 17.86 | -14.30 | -14.20 |
| ss_hot_cap_low | -23.84 | 13.07 | -14.31 | -14.20 |

P1dB is a row at tt only (at least -25 dBm): -22.96 dBm in the release, 2.04 dB to spare, 0.42 dB
above issue 14's -23.38 dBm (the plan's baseline, extracted); on the schematic the P1dB rose 0.41
dB with the push-pull stage, about what the compression budget had estimated for followers that do
not compress (docs/notes/compression-budget.md). At the other corners, where no row judges it, it
is -23.20 to -23.84 dBm (char). The transient benches' gains read about 0.135 dB low
(signoff/pending, transient_tone_interpolation: on the conservative side, and the P1dB does not
move); the p1db run's small-signal gain at tt, 15.88 dB, sits 0.33 dB under ac's 16.21 dB, that
reading included. IIP3 is the stretch row on the model: its third-order term a3 is fitted so that
the model's cubic is 1 dB compressed at the transistors' P1dB, so its IIP3 is P1dB + 9.64 dB by
construction; no transistor two-tone run was made. The model's IIP3 printed by the model bench
comes from a two-tone run of the model (tones at 2.44 GHz +/- 2 MHz, -35 dBm each) and reads
0.09-0.11 dB below the cubic's own: the cubic also compresses the two fundamentals, by 3 a3 A^2 /
a1 (0.18 dB at -35 dBm with tt's a1 and a3), and the reading takes half of that. Above P1dB the
model's soft limit (vsat_v, fitted to the steps above P1dB) follows the transistor run within
0.16-0.21 dB rms over the corners (0.21 dB at tt; each set's header).

**Compression budget** (bench compress, `make compress`: the whole LNA on the schematic, tt and
ss_hot, p1db's stepped 2.44 GHz tone carried on to -5 dBm, best code;
docs/notes/compression-budget.md, "With the push-pull output stage"). At the input P1dB
(-23.84 dBm at tt, -24.03 dBm at ss_hot on the schematic) no single stage is compressed by 1 dB:
the LNA's 1 dB is shared, 0.29 / 0.73 / -0.02 dB at tt and 0.61 / 0.38 / 0.01 dB at ss_hot, in
the input stage (antenna to tank), the single-to-differential pair (tank to its drains) and the
push-pull followers (drains to outp - outn). The stage that compresses first is the pair at tt
(its own 1 dB point at -22.78 dBm) and the input stage at ss_hot (-21.91 dBm), as with the
class-A followers. The followers compress by no more than 0.04 dB (tt) and 0.05 dB (ss_hot) up to
-5 dBm, where the pair is fully steered (the class-A followers had 0.24 and 0.29 dB there), so
their own 1 dB point lies at least 17.8 dB (tt) and 16.9 dB (ss_hot) of input beyond the first
stage's: a lower bound that the pair's swing sets, against the plan's 2 dB.

| figure (schematic, make compress) | tt | ss_hot |
|---|---|---|
| small-signal gain in / pair / out / LNA (dB) | 26.97 / -4.80 / -4.73 / 17.45 | 25.62 / -4.90 / -5.68 / 15.04 |
| LNA input P1dB (dBm) | -23.835 | -24.025 |
| compression at that P1dB: in / pair / out (dB) | 0.288 / 0.730 / -0.018 | 0.614 / 0.380 / 0.007 |
| own 1 dB point: in / pair (dBm) | -19.75 / -22.78 | -21.91 / -20.20 |
| own 1 dB point: out | not reached: 0.038 dB at -5 dBm | not reached: 0.051 dB at -5 dBm |
| compresses first | the pair, at -22.78 dBm | the input stage, at -21.91 dBm |
| output stage beyond the first stage's 1 dB point (lower bound; plan >= 2 dB) | 17.78 dB | 16.91 dB |

The schematic's P1dB sits 0.88 dB under the extracted one at tt (-23.84 against -22.96 dBm).
The extracted netlist was not run by the compress bench, nor the other three corners.

## Low-gain mode

lowgain high takes the LNA's gain down by about 17.6 dB for signals above the high-gain
compression point (design review C5). The cascode is split into finger groups at one gate level
(design review Q1): 25 um of cascode is on in both modes at the same gate voltage (vcas), so M1's
current, its Vds and the input match stay put, and the tank's share of the signal is a width
ratio: 14 of 25 um in high gain (XM2A 2 um + XM2B 12 um to the tank, XM3A 11 um to vdd), 2 of
25 um in low gain (XM2A to the tank, XM3A + XM3B 23 um to vdd): 20 log(14/2) = 16.9 dB. The
switched groups' gates (ghg, glg) are driven by lna_mode from vcas (an inverter and two NORs
with tx, so that both groups are off in transmit), each with its own 1 pF MIM bypass. There is
no attenuator (design review Q2): the low-gain P1dB meets its row without one.

Figures (extracted; the release's lgstep, noiselg and aclg, and the char run's p1db and p1dblg,
which the release runs at tt alone). Each at the high-gain best code:

| corner | best code | gain high / low at 2.44 GHz dB (lgstep) | step dB | NF low gain dB (noiselg) | S11 low gain, worst 2.40-2.48 GHz dB (aclg) | P1dB high / low dBm (p1db, p1dblg; char) | peak shift MHz (aclg) | supply power high / low mW (aclg) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 16.21 / -1.40 | 17.61 | 13.51 | -19.65 | -22.96 / -18.26 | 8.92 | 18.66 / 18.66 |
| ss_hot | 0 | 13.86 / -3.96 | 17.82 | 16.05 | -15.46 | -23.20 / -20.63 | 6.74 | 15.76 / 15.76 |
| ss_cold | 0 | 17.52 / -0.20 | 17.72 | 11.85 | -17.26 | -23.40 / -19.39 | 7.90 | 15.87 / 15.87 |
| ff_cold | 7 | 18.16 / 0.99 | 17.17 | 10.99 | -22.17 | -23.83 / -16.68 | 12.87 | 21.65 / 21.66 |
| ss_hot_cap_low | 7 | 13.38 / -4.71 | 18.09 | 16.43 | -19.09 | -23.84 / -21.32 | 5.92 | 16.67 / 16.68 |

The project's own rows (signoff/lna.toml, not locked; the table "Every row of the
specification" above) judge lg_step >= 15 dB, lg_s11 <= -7 dB and lg_nf <= 18 dB at every
corner, and lg_p1db >= -20 dBm, lg_shift <= 10 MHz and lg_settle <= 1 us at tt (the P1dB, shift
and settling at the other corners are printed, not judged): all met, the thinnest lg_shift
(8.92 MHz, 1.09 MHz to spare) and lg_nf at ss_hot_cap_low (16.43 dB, 1.57 dB). The low-gain P1dB
rises only 4.70 dB over high gain's at tt: M1 and the cascodes' headroom compress ahead of the
steering (the plan's "Low-gain mode"), so a signal above about -18 dBm needs the receiver's later
gain steps too. The low-gain peak sits higher by 5.9-12.9 MHz over the corners: read as the
capacitance that XM2B adds to the tank while it is on (off, it keeps only its overlap and
junction), not separated by a run. Supply power is the same in both modes within 0.004 mW (the
same 25 um of cascode carries M1's current).

Settling (lgsettle, extracted, tt, release; lowgain toggled high and back under a -40 dBm tone):
the output tone is within 1 dB of its final level 28.7 ns after lowgain rises and 79.1 ns after it
falls (row lg_settle: the larger, 79.1 ns, limit 1 us); the transient's own step is 17.53 dB. At
each toggle the rising switched gate draws its 1 pF bypass's charge from vcas (a dip of about
0.16 V) which lna_bias's 20 uA refills with a time constant of about 100 ns, and the falling group
switches off in a few ns while the rising one slews, so M1's drain dips for about 50 ns: break
before make, which the 1 dB window contains. These inner readings come from an earlier
schematic run at tt that saved vcas and the switched gates (docs/notes/lgsettle-first-run.md:
vcas's time constant about 100 ns), not made again on this circuit.

Transmit (tx high) with lowgain high (release, iso): transmit gain -68.91 / -68.40 / -68.58 /
-69.69 / -68.14 dB at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low, within 0.001 dB of
transmit with lowgain low (both switched groups are off in transmit). High gain's receive over it
(rx_tx_lg_db) is 85.12 / 82.25 / 86.11 / 87.85 / 81.52 dB, the isolation row's figure; low gain's
receive over it (lg_rx_tx_db) is 67.51 / 64.44 / 68.39 / 70.69 / 63.44 dB, one gain step less,
and is the low-gain model set's iso_db since this issue's `make model-params` (design review D2:
docs/notes/model-lowgain-transmit.md; the sets had held high gain's ratio, 81.47-87.80 dB).

The compression plot above ("Compression and IIP3") shows both modes.

## Transmit mode

Extracted, release (iso bench, best code, 2.44 GHz; transmit in both modes):

| corner | receive gain high / low dB | transmit-mode gain dB (lowgain low / high) | isolation dB (receive high over transmit) | low-gain receive over transmit dB | antenna impedance in transmit, ohm |
|---|---|---|---|---|---|
| tt | 16.21 / -1.40 | -68.91 / -68.92 | 85.12 | 67.51 | 16.5 + j148.8 |
| ss_hot | 13.86 / -3.96 | -68.40 / -68.40 | 82.25 | 64.44 | 20.8 + j152.3 |
| ss_cold | 17.52 / -0.20 | -68.58 / -68.58 | 86.11 | 68.39 | 17.0 + j152.7 |
| ff_cold | 18.16 / 0.99 | -69.69 / -69.69 | 87.85 | 70.69 | 13.0 + j144.4 |
| ss_hot_cap_low | 13.38 / -4.71 | -68.14 / -68.14 | 81.52 | 63.44 | 20.8 + j143.6 |

The isolation row asks 30 dB. In transmit mode the TR switch's shunt nfet grounds M1's gate; at
+10 dBm from the transmitter (the plan's level) M1's gate swings 0.181 V peak at worst
(ss_hot_cap_low; plan 0.2 V) and no transistor sees more than 1.977 V (ff_cold, XM2B's gate to
drain): txsig in `signoff run signoff/lna_trsw.toml --release` (lna_trsw extracted, the core's
schematic; the project's rows tx_swing and tx_stress, five corners). The isolation itself comes
mostly from the cascode, which transmit mode turns off: with the shunt switch never driven it was
still 87 dB or more in issue 13's run, while g then swings to about 5 V
(docs/notes/trsw-fault-not-caught.md; not run again for isolation; the release's
trsw_gate_undriven fault gives 4.80-5.49 V at g).

## Power, wake-up and receive after transmit

Extracted, release (tran: from power-up, 3 us at 16 points a carrier period):

| corner | supply power mW | wake-up ns | transient gain dB (-40 dBm tone) | reference headroom V |
|---|---|---|---|---|
| tt | 18.66 | 672 | 15.88 | 0.62 |
| ss_hot | 15.76 | 667 | 13.48 | 0.39 |
| ss_cold | 15.84 | 1117 | 17.16 | 0.41 |
| ff_cold | 21.66 | 597 | 17.86 | 0.86 |
| ss_hot_cap_low | 16.69 | 822 | 13.08 | 0.44 |

Supply power is judged at tt only: the locked row at most 32 mW and the project's power_mcu at
most 20 mW (issue 18), 18.66 mW against both; issue 14's CI run had 29.47 mW there. The wake-up
is the time from the supply's ramp until a -40 dBm tone's output stays within 0.05 dB of its final
level (M1's gate RC sets it). The transient gain reads about 0.135 dB low (signoff/pending,
transient_tone_interpolation). Receive after transmit (rxtx, extracted, tt, run by the README's
`make` on a clean clone of 6e0b4a9, this circuit): after tx falls, the output is within 1 dB of
its settled level after 335 ns and within 0.05 dB after 490 ns. On issue 13's tree it took 210
and 350 ns, set by M1's gate recharging through its 110 kohm feed against XCS
(docs/notes/rxtx-recovery.md); no run separated what slowed it since (the low-gain mode's drivers
and bypasses on vcas, which tx pulls to vss, came in between). No row judges it.

## Power budget

The plan's step 6 (issue 18) set a current ledger for the rebuilt output stage. Each line
before (the class-A followers, 4.5 mA each: blk_lna_bias on main at 7112315) and after (the
push-pull followers: blk_lna_bias on this circuit); schematic, tt, `signoff sim
benches/blocks/blocks.toml blk_lna_bias --corner tt --samples 0`. The bench runs lna_bias,
lna_cascode and lna_s2d at DC with the plan's fixture and the mixer's load, reads each branch's
drain current from its device (M1, the s2d tail XMT, the sinks XMS1 and XMS2) and the supply's
current, and takes the bias as what is left (lna_bias's own branches).

| line | budget (tt) | before mA | after mA |
|---|---|---|---|
| bias (lna_bias) | 0.3 mA | 0.251 | 0.251 |
| cascode (M1's current, through the cascodes) | 3.5 mA | 3.493 | 3.494 |
| s2d tail | <= 3.5 mA | 3.505 | 3.506 (6 uA over the line, as before) |
| output stage (the two sinks, each follower's current) | what is left: 3.2 mA | 9.135 (4.567 + 4.568) | 3.118 (1.559 + 1.559) |
| in all (the supply) | <= 10.5 mA (18.9 mW at 1.80 V) | 16.384 | 10.370 |
| in all times vdd, 1.80 V | 18.9 mW | 29.49 mW | 18.665 mW |
| measured pdc_mw (tran, extracted, tt) | 20 mW (power_mcu), 32 mW (locked) | 29.47 mW (issue 14's CI run) | 18.663 mW (release) |

Reconciled with the measured power as the plan asks: the schematic's supply current times vdd
(10.370 mA x 1.80 V = 18.665 mW) against the extracted transient's mean supply power after
power-up (tran's pdc_mw, 18.663 mW in the release) agree within 0.002 mW at tt; the schematic's
own transient (schematic run) reads 18.681 mW. At the other corners the schematic's current times
vdd is 16.080 / 16.265 / 21.118 / 16.991 mW at ss_hot / ss_cold / ff_cold / ss_hot_cap_low (9.926
/ 10.040 / 10.666 / 10.488 mA), which the schematic transient matches within 0.2% (16.052 /
16.249 / 21.138 / 16.997 mW) but the extracted one does not: 15.755 / 15.844 / 21.665 / 16.687 mW,
2.0%, 2.6% and 1.8% lower at ss_hot, ss_cold and ss_hot_cap_low, 2.6% higher at ff_cold.
The extracted ac bench's operating point gives the same (aclg's pdc_hg_mw, 15.76 / 15.87 / 21.65
/ 16.67 mW), so the extracted core draws a current that moves more with the corner than the
schematic's. The class-A stage showed the same: issue 14's char run (aclg, extracted) had
24.51 / 24.69 / 34.67 / 26.51 mW against the before ledger's 24.99 / 25.29 / 33.83 / 27.01 mW
(15.429 / 15.612 / 17.088 / 16.670 mA times vdd). Its cause was not separated by a run.

Each sink's current (41 of the s2d tail's 3 um fingers, gate on vsf through 19.5 kohm: a mirror
of the tail's bias), over the five corners
(schematic, blk_lna_bias; the margins run's probes read the same currents):

| corner | sink XMS1 / XMS2 mA | against tt | supply mA | supply power, extracted tran mW |
|---|---|---|---|---|
| tt | 1.559 / 1.559 | | 10.370 | 18.66 |
| ss_hot | 1.433 / 1.434 | -8.1% | 9.926 | 15.76 |
| ss_cold | 1.449 / 1.449 | -7.1% | 10.040 | 15.84 |
| ff_cold | 1.662 / 1.663 | +6.6% | 10.666 | 21.66 |
| ss_hot_cap_low | 1.608 / 1.608 | +3.1% | 10.488 | 16.69 |

The plan asks each follower's and sink's current within +/-25% of tt over the five corners: met,
-8.1% to +6.6%. No corner above 26 mW: met, 21.66 mW at ff_cold the most (extracted; the class-A
stage's schematic supply there was 17.088 mA x 1.98 V = 33.83 mW).
Headroom (margins run, schematic, the least over the five corners): the sinks keep 0.269 V over
Vdsat (ss_hot), the s2d tail 0.064 V (ss_hot_cap_low), its cascode 0.130 V (ss_hot) and M1
0.096 V (ss_hot_cap_low).

The plan's other step-6 lines, each with its figure:

| line | plan | figure | run | held |
|---|---|---|---|---|
| P1dB at tt | >= -23.6 dBm | -22.96 dBm (schematic -23.84) | release, p1db, extracted (schematic run) | yes, extracted; the schematic is 0.24 dB under the line |
| output stage's own 1 dB point | >= 2 dB beyond the first stage's | at least 17.78 dB (tt) and 16.91 dB (ss_hot) beyond | compress, schematic | yes (lower bounds) |
| NF at tt | <= 2.65 dB | 2.52 dB | release, noise, extracted | yes |
| gain at every corner | >= 13.0 dB | 13.38 dB least (ss_hot_cap_low) | release, ac, extracted | yes |
| main at every corner | >= 12.5 dB | 13.08 dB least (ss_hot_cap_low) | release, tran, extracted | yes |
| tune_center at every corner | <= 10 MHz | 4.40 MHz most (ss_hot_cap_low) | release, ac, extracted | yes |
| top step | < 40 MHz at tt and in every sample | 39.08 MHz; 39.19 MHz most over 20 samples | release, ac, extracted | yes |
| balance at every corner | within 1 dB and 5 deg | 0.19 dB and 1.06 deg most | release, ac, extracted | yes |
| stability | mu >= 1 to 20 GHz | 1.725 least (ss_hot, at 20 GHz) | release, stab, extracted | yes |
| low gain | every lg row held | all six met (table above) | release, extracted | yes |
| power | power_mcu <= 20 mW at tt | 18.66 mW | release, tran, extracted | yes |

## Crossings

Run once outside CI (`make crossings`, 2026-12-23, on this circuit): the whole LNA's ac and noise
with both cells extracted, and each block's bench (benches/blocks/, schematic), at the two
crossings of the specification's ranges that no corner covers.

| crossing | NF dB | gain dB | S11 dB | tune_center MHz | peaks GHz | top step MHz | imbalance dB / deg |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, res and cap low (ff_cold with --at temp=85 --at vdd=1.62) | 3.29 | 13.85 | -19.08 | 0.05 | 2.440 .. 2.665 | 37.4 | -0.28 / -0.1 |
| ff, 1.98 V, -40 C, res and cap high (ff_cold_cap_high) | 1.77 | 18.46 | -15.20 | 7.3 | 2.196 .. 2.447 | 42.3 | -0.07 / +0.7 |

Every row that applies there holds at both; neither needed a corner of its own. `make crossings`
also prints the rows set at tt alone judged at the crossings, where the specification does not
judge them: the span misses at both (tune_low 2.440 GHz at the hot one, tune_high 2.447 GHz at the
cold one) and the top step at the cold one (42.3 MHz). The block benches ran at both crossings
(currents, margins, bank C and Q, input match): the least margin there is the s2d tail's 0.170 V
over Vdsat at the hot one; the sinks carry 1.518 mA (hot) and 1.550 mA (cold), within the
corners' spread.

## Coil temperature coefficient

The specification holds each coil's Q at every temperature, and so does every row. A one-off
sensitivity run outside CI (`make coil-tempco`, 2026-12-23, on this circuit, both cells
extracted; docs/notes/coil-tempco-sensitivity.md) gave each coil's series resistor the metal's
+0.39 %/K about 27 C (Ld's Q 8.2 and Lg's and Ls's 24.5 at 85 C; 13.5 and 40.6 at -40 C): ac,
noise, iso and stab at the five corners, tran at ss_hot and ss_hot_cap_low. Best code at
2.44 GHz, Q held (release) -> with the tempco:

| corner | gain dB | NF dB | S11 dB | tune_center MHz | main (tran) dB |
|---|---|---|---|---|---|
| tt | 16.21 -> 16.21 | 2.52 -> 2.52 | -16.8 -> -16.8 | 1.20 -> 1.20 | not run |
| ss_hot | 13.86 -> 12.39 | 3.47 -> 3.91 | -14.3 -> -14.8 | 4.20 -> 9.55 | 13.48 -> 12.04 |
| ss_hot_cap_low | 13.38 -> 11.90 | 3.58 -> 4.03 | -17.6 -> -18.5 | 4.40 -> 0.25 | 13.08 -> 11.61 |
| ss_cold | 17.52 -> 19.49 | 1.90 -> 1.64 | -15.2 -> -14.5 | 3.62 -> 1.44 | not run |
| ff_cold | 18.16 -> 19.99 | 1.77 -> 1.53 | -20.1 -> -18.7 | 0.58 -> 4.05 | not run |

With the tempco two rows would miss at ss_hot_cap_low: the ac gain, 11.90 dB, 0.10 dB under the
gain row's 12 dB, and the transient gain from power-up (main), 11.61 dB, 0.39 dB under its 12 dB;
at ss_hot main keeps 0.04 dB (12.04 dB). It is the first time this sensitivity run finds a row that
would miss. Its earlier run on the class-A circuit (docs/notes/coil-tempco-sensitivity.md, the last
item) gave 12.37 dB there, from 13.87 dB with Q held, and main 12.08 dB; this circuit starts 0.49
dB lower (13.38 dB) and the tempco takes about as much, 1.48 dB (1.50 dB then); main falls 1.47 dB,
from 13.08 dB. The loss moves only between the antenna and the tank (incident to tank -1.46 / -1.47
dB at ss_hot / ss_hot_cap_low, +1.96 / +1.82 dB at ss_cold / ff_cold; tank to output within 0.003
dB). The other rows hold: NF 4.03 dB at worst, S11, tune_center (9.55 MHz at ss_hot), isolation
(81.59 dB least) and stability (mu equal to the release's to four digits, its least at the 20 GHz
top, where the coils' loss hardly acts); the supply power moves by under 0.1% (15.74 and 16.67 mW
in the tempco's tran). The rows set at tt alone run at 27 C, where the coils' R is the sign-off
value, and the tempco's tt figures equal the release's. Not run with the tempco: tran at tt,
ss_cold and ff_cold, p1db, the mismatch samples, txsig, rxtx and the model's agreement. A user
whose coils' Q falls with temperature loses gain first at the hot corners, and below the gain row
at ss_hot_cap_low (design review C6: a bias that holds gm against temperature would restore it).

## Layout

lna_core is 419 x 256 um (107,344 um2, signoff's lna_core.area_um2), with 7.50 pF of extracted
wiring capacitance (7,500 fF: the pex check of `signoff run signoff/lna_core.toml --release`;
the class-A drawing had 7,562 fF, docs/notes/layout-s2d-push-pull.md); lna_trsw is 57.7 x 31.7 um
(1,829 um2), with 164.8 fF (`signoff run signoff/lna_trsw.toml --release`). Both releases find
each cell DRC clean (KLayout's and Magic's decks), LVS-matched (lna_core 162 devices and 13 ports,
lna_trsw 13 devices and 6 ports) and its LEF sound; `make antenna` finds no gate over the kit's
antenna ratio in either ("Views for integration" above). Issue 18 redrew lna_s2d
(layout/lna_s2d.py, 114.84 x 52.20 um, was 113.44 x 52.20): the sinks in two interdigitated rows,
the two 1 pF coupling MIMs side by side with the output risers between them, and each drain's
crossing to the other side's sink on two met5 lines of equal length
(docs/notes/layout-s2d-push-pull.md); the core kept its outline and placement. The coils are
outside both cells; lna_trsw sits over the core's g edge (layout/lna_pair.py, an assembly view).

![lna_core](lna_core.png)

![lna_pair: lna_trsw over lna_core's g edge](lna_pair.png)

## Using the model

`model/lna_model.sv` is the LNA for a chip's top-level simulation, on the complex envelope
about fc = 2.44 GHz: a passband signal is Re{(I + jQ) e^(j 2 pi fc t)}, so the model runs at an
envelope rate (8 GS/s by default) rather than at the carrier (design review R14).

    lna_model #(.PARAMS("model/params/lna_tt.txt"), .TS_S(125e-12), .SEED(1)) u_lna (
        .clk(clk_8g), .tune(tune), .tx(tx), .lowgain(lowgain), .noise_en(1'b1),
        .ant_i(ant_i), .ant_q(ant_q), .out_i(lna_i), .out_q(lna_q));

- ant_i, ant_q: the incident wave at the antenna pin as a voltage, V peak, 50 ohm reference
  (available power |x|^2 / 100 ohm); out_i, out_q: v(outp) - v(outn) into the 60 ohm mixer
  port, V peak. Gain is the specification's: differential output over incident voltage.
- clk: one sample a rising edge, period TS_S (a parameter; the pole positions are computed from
  it). tune: the code, as the pins. tx: transmit mode (the mode's gain down by its set's
  iso_db: each set's iso_db is its own mode's receive gain over the transmit gain, so transmit
  gives the same output in both modes, as the circuit does; design review D2). lowgain: the gain
  mode, as the pin (low: the specification's mode; high: low gain, the low-gain set's every
  figure); a change takes effect at the next sample and the output moves to the new mode's
  level with the tank's own time constant (about 1 ns); the circuit's settling after a toggle
  (lgsettle, the "Low-gain mode" table) is not modelled. noise_en: adds the
  amplifier's input-referred noise from NF, seeded (SEED, or +lna_seed=N; the same seed gives
  the same samples on every run).
- PARAMS, or +lna_params=FILE: one of model/params/lna_{tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low}.txt;
  the model takes the low-gain set beside it, lna_CORNER_lowgain.txt (or PARAMS_LOWGAIN, or
  +lna_params_lowgain=FILE). A missing, unknown, repeated or garbled key in either file stops
  the simulation with the key and line, as does a pair whose low-gain gain is not below the
  high-gain gain at every code (a swapped pair).
- What it models, per code: a one-pole bandpass equivalent (f0, peak gain g0, half-power
  bandwidth bw) with the gain at any tone offset; noise from NF; an AM-AM characteristic
  a1 x - a3 x|x|^2 up to its 1 dB point and a tanh soft limit to vsat_v above it; transmit
  mode. The function gain_db(code, f, tx) gives the bandpass equivalent's gain at a frequency.
- What it leaves out: AM-PM; the input match (S11) and the antenna impedance; the output's DC
  level; power-up and recovery transients; NF against frequency and code (one NF, the best
  code's at 2.44 GHz); compression is input-referred and the same at every code (fitted at the
  best code); mismatch.
- Its accuracy against the transistors: the model bench (`signoff sim signoff/lna.toml model`,
  and the row model_agreement) compares the model's gain at 2.44 GHz with a fresh ac run of the
  extracted netlists at every code in both modes. The largest |model - transistors| over the
  codes and modes is 0.20 / 0.20 / 0.21 / 0.62 / 0.66 dB at tt / ss_hot / ss_cold / ff_cold /
  ss_hot_cap_low (release; limit 1.0 dB), at every corner in low gain; high gain alone gives
  0.15 / 0.13 / 0.14 / 0.45 / 0.56 dB. The worst is code 0 at ss_hot_cap_low, whose peak sits
  220 MHz above 2.44 GHz, where the real curve is least like one pole. In transmit at the best
  code the model's gain is within 0.019 / 0.020 / 0.021 / 0.023 / 0.023 dB of the transistors'
  in both modes (tx_err_db; no row reads it; it was 17.6 dB in low gain before the low-gain sets'
  iso_db was mended: docs/notes/model-lowgain-transmit.md).
- Its own bench: `make model-tb` (model/lna_model_tb.sv under Verilator) checks each committed
  set: tone gain at each code's f0 against g0 and at 2.44 GHz against the bandpass equivalent,
  1 dB compression at p1db_dbm, IIP3 from a two-tone run against 10 log10(10 a1 / a3), NF from
  the output noise with two seeds, the transmit-mode drop, and the soft limit above P1dB; it
  exits non-zero on a miss (shown once with a parameter 1 dB off: docs/notes/model-tb-1db-patch.md).
- Its parameters: `make model-params` runs the char benches with both cells extracted at the five
  corners, in both modes, and fits them (tools/model_params.py); each set's header names its run
  (the char run, commit d014310) and fit quality (the one-pole fit within 0.14-0.55 dB of the ac
  curve over the codes in high gain, 0.20-0.66 dB in low gain; worst at code 0 or 7). A change to
  the circuit that moves a gain by more than 1 dB fails model_agreement until the sets are made
  again and committed (design review P3).
