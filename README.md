# bloom-tank 2.4 GHz tunable receive LNA (SKY130)

Transistor-level IP: the receive front end of a 2.4 GHz wireless microcontroller, on SKY130's
1.8 V devices. It shares the antenna pin with the transmitter through a TR switch, amplifies with
an inductively degenerated cascode whose load tank is tuned by a 3-bit binary-weighted switched
MIM bank, and drives a passive image-reject mixer's 60 ohm port differentially through a
single-to-differential stage and push-pull source followers. The specification asks a noise
figure of 5.0 dB or better, after extraction, at every corner; the LNA draws 18.7 mW at tt,
inside a wireless microcontroller's receive budget (the project's own power_mcu row, 20 mW;
design review D1, S5). A second mode for strong signals, low
gain (the `lowgain` pin high), takes about 17 dB off by steering the signal current away from
the tank at one cascode gate level (design review C5, Q1 to Q3); every locked row is judged with
lowgain low, the specification's mode.

The core (cascode, bank, s2d stage, bias, fixed tank MIM, decoupling) and the TR switch are
drawn as two cells by klayout.db scripts (layout/, one block a file), each DRC clean in KLayout's
and Magic's decks, LVS-matched, with zero antenna violations in Magic's check; every row of the
specification runs on both extracted netlists at every corner, and the coils stay lumped models
outside both. Each drawn cell has a LEF abstract and a Verilog stub for a digital top. A
real-number SystemVerilog model (model/lna_model.sv), with a parameter set for each corner
fitted to the extracted runs, stands in for the LNA in the chip's top-level simulations; its row
compares it with fresh transistor runs at every corner.
The datasheet is docs/datasheet.md.

## Block diagram

```
            lna_trsw (drawn, beside the core)      lna_core (drawn)
 ant ──┤XCS├── lg ─[Lg 11.3 nH]─┬─ g ──► lna_cascode ─► tank ─┬──► lna_s2d ──► outp
                                │       M1 200 um lvt  │      │    pair, push-pull ──► outn
                                │                      │      │    followers
  tx ──► inverters ──► shunt ───┘       cascode +      │      ├── lna_bank ◄── tune2..0
       (gate at 0.92 vdd)  nfet         steering       │      │   1/2/4 x 60 fF MIM, switched
                              lowgain ──► lna_mode ──► the cascodes' switched finger groups
                                        s ─[Ls 0.6 nH]─ vss   └─[Ld 3.7 nH]─ vdd ─┤50 pF + snubber├─ vss
 iref (50 uA in) ──► lna_bias ──► vg, vcas (to vss in tx), vcm, vtail, vtailc, vsf
```

| file | cell | what it is |
|---|---|---|
| spice/lna_bias.spice | lna_bias | low-voltage cascode mirrors from the 50 uA reference: M1's replica (vg), the cascode gate (vcas, pulled to vss in transmit), the s2d's bias; every output bypassed |
| spice/lna_trsw.spice | lna_trsw | series MIM (1.8 pF) to Lg, shunt nfet_01v8 at M1's gate, on in transmit through CMOS inverters and a divider that holds its gate at 0.92 vdd: the drawn switch's cell |
| spice/lna_cascode.spice | lna_cascode | M1 (nfet_01v8_lvt, 200 um, contacted at both ends) fed through 110 kohm, a cascode to the tank and a steering cascode to vdd, each in finger groups: 25 um on in both modes, 14 um of it to the tank in high gain (56% of the signal), 2 um in low gain |
| spice/lna_mode.spice | lna_mode | the gain-mode drivers: an inverter and two NORs with tx, run from vcas, that put the switched groups' gates at vcas or vss; each switched gate's 1 pF bypass |
| spice/lna_bank.spice | lna_bank | three binary bits of a 60 fF unit MIM, each with an nfet switch scaled with it, off drains held from the inverted bit, CMOS drivers |
| spice/lna_s2d.spice | lna_s2d | MIM-coupled degenerated pair (both gates from vcm through equal RC), loads on their own filtered supply, cascoded tail, push-pull nfet followers (1.56 mA each): each follower's sink, a mirror of the tail's finger, driven in antiphase from the other side's follower gate through a 1 pF MIM (docs/notes/s2d-output-stage-choice.md) |
| spice/lna_core.spice | lna_core | the four blocks above, a fixed tank MIM, 50 pF of decoupling at Ld's foot and an RC snubber: the drawn cell |
| spice/lna.spice | lna | top level: core, switch, Lg, Ls, Ld, and the drawn input loop's series metal that no extraction carries (M1's gate poly and metal, the s strap, the g strap between the two cells, the ant and lg leads) |
| spice/coil.spice | coil | lumped coil: L in series with 2 pi 2.44 GHz L / Q (Lg, Ls Q = 30; Ld Q = 10) |
| layout/lna_core.py | lna_core | the core's drawing (klayout.db): places the blocks, draws the MIM field, XCT and the straps between the blocks; writes build/gds/lna_core.gds and each block alone (`make gds`) |
| layout/lna_bank.py, lna_cascode.py, lna_s2d.py, lna_bias.py, lna_mode.py | one block each | each block's drawing, on the shared device primitives of layout/primitives.py |
| layout/lna_trsw.py | lna_trsw | the TR switch's own cell (build/gds/lna_trsw.gds, `make gds`); prints its shunt path's wiring resistance |
| layout/lna_pair.py | lna_pair | an assembly view, not a sign-off cell: lna_trsw over the core's g pin, the g strap and the ant and lg leads between them, whose R and C spice/lna.spice carries |
| views/lna_core.v, views/lna_trsw.v | lna_core, lna_trsw | Verilog stubs of the two drawn macros for a digital top: ports only, in the subcircuits' order; the LEFs are built (`make lef`) |

Resistors drawn as several strips stand in the schematics as those strips, and each chain is
drawn to the value of one strip of its total length (docs/notes/layout-resistor-strips.md).
The IP has no clocked logic: the tune code, the transmit pin and lowgain are static, and CMOS
drivers inside the blocks (lna_bank, lna_trsw, lna_bias, lna_mode) turn them into switch gate
levels, so there is no RTL and no digital flow.

## Layout

lna_core is 419 x 256 um (107,344 um2, signoff's lna_core.area_um2) and carries 7.50 pF of
extracted wiring capacitance (signoff's lna_core.wiring_fF in issue 18's release run). lna_mode (the gain-mode drivers and their two 1 pF bypasses) stands right of
XCT, its ghg and glg lines straight from the cascode's switched groups (docs/notes/layout-mode-groups.md). The bank stands as rows of one unit MIM with each bit's switch
beside its caps; the s2d pair and followers are interdigitated with dummies, the pair's islands
ending on drains so that its sources carry the schematic's junction (docs/notes/s2d-pair-source-area.md),
its loads and degeneration matched strips; the push-pull followers' sinks sit in ABBA and BAAB rows
under their two coupling MIMs, d1 and d2 crossing to the other side's sink on equal met5 lines
(docs/notes/layout-s2d-push-pull.md); the mirrors are in common centroid; the decoupling MIM
field lies under the vdd sheet on met5; one vss. The logic pins tune2..0, tx and lowgain carry the kit's
n+ / pwell diode against the antenna rules (docs/notes/layout-antenna-c7.md). `make layout-png`
draws docs/lna_core.png, docs/lna_trsw.png and docs/lna_pair.png.

![lna_core](docs/lna_core.png)

lna_trsw is 57.7 x 31.7 um (1,829 um2): the shunt nfet with its drains on a met3-met5 sheet down
to the g pin at the bottom edge and its sources on a bar to the vss pin at the left edge, the two
inverters and the gate divider beside it, and XCS (30 x 30 um) on the right with ant and lg at the
top edge. It sits 2 um over the core's top edge with its g pin over the core's (layout/lna_pair.py,
an assembly view that is not a sign-off cell); the g strap and the ant and lg leads are the
integrator's metal, and lna.spice carries their R and C. Its drawing puts 32.8 fF on g, which
detuned the match until XCS went from 38 to 30 um (docs/notes/trsw-drawn-g-load.md).

![lna_pair: lna_trsw over the core's g edge](docs/lna_pair.png)

![lna_trsw](docs/lna_trsw.png)

## Model

model/lna_model.sv is the LNA on the complex envelope about 2.44 GHz (I and Q as real ports, 8
GS/s by default, design review R14): per tune code a one-pole bandpass equivalent (gain peak f0,
peak gain g0, half-power bandwidth bw), input-referred noise from the noise figure with a seeded
generator, a1 x - a3 x|x|^2 up to its 1 dB point with a soft limit above it, and transmit mode
with its isolation, and a lowgain input: each mode has its own parameter set. It loads
model/params/lna_CORNER.txt and, for low gain, lna_CORNER_lowgain.txt beside it, generated by
`make model-params` (tools/model_params.py) from signoff's own ac, noise, iso and p1db runs and
their low-gain twins (aclg, noiselg, p1dblg) at the five corners on the extracted core (`make
char`), and committed. model/lna_model_tb.sv checks it under
Verilator on every corner's pair of sets in both modes (`make model-tb`, part of `make test`);
the model bench (benches/model.py, bench `model` of signoff/lna.toml) runs the extracted netlist
at 2.44 GHz at every code in both modes and the committed model under Verilator, and prints
gain_err_db over both modes (the row model_agreement) and the model's IIP3 (the stretch row iip3);
it also runs transmit at the best code in both modes and prints the model's larger transmit-gain
error, tx_err_db (no row reads it; design review D2: the low-gain set's iso_db is low-gain
receive over transmit, iso's lg_rx_tx_db, from the next `make model-params`). How to use it:
docs/datasheet.md, "Using the model".

## Results

Issue 18's release run (2026-12-23, on main at commit 50cef44, the push-pull output stage and the
re-trimmed tank): `signoff run signoff/lna.toml --release -j 6`, every row at its corners with
lna_core and lna_trsw extracted from their layouts (capacitance only; the coils as lumped models),
SIGNOFF PASS: the 16 locked rows and the 7 of the project's own (the six low-gain rows and
power_mcu) met, 20 mismatch samples at tt, faults 4 of 4 caught. Schematic: `signoff sim
signoff/lna.toml ac noise iso stab p1db tran --schematic --corner
tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 2 --out build/signoff/sch` on the same
circuit. Each cell is schematic / extracted; then the extracted worst over the row's corners and
its margin to the limit; the last column is the model's figure, worst over the same corners,
where the model carries one: its committed parameter sets (model/params: nf_db, iso_db,
p1db_dbm, each code's f0, refitted on this circuit by `make model-params`) and the model
bench's Verilator runs in the extracted run (each corner's best model gain at 2.44 GHz,
gain_err_db, iip3_dbm). Corners: tt (tt, 1.80 V, 27 C), ss_hot (ss, 1.62 V, 85 C, res and cap
high), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_cold (ff, 1.98 V, -40 C, res and cap
low), ss_hot_cap_low (ss, 1.62 V, 85 C, res and cap low). Rows set at tt alone were judged at tt
alone. The table is printed by `python3 tools/rows_table.py build/signoff/sch build/signoff/lna
model/params`.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_cap_low | worst (extracted) | margin | model (worst) |
|---|---|---|---|---|---|---|---|---|---|
| nf | <= 5 dB | 2.444 / 2.523 | 3.295 / 3.473 | 1.838 / 1.903 | 1.928 / 1.771 | 3.91 / 3.584 | 3.584 | 1.416 | 3.584 |
| gain | >= 12 dB | 17.58 / 16.21 | 15.34 / 13.86 | 18.96 / 17.52 | none / 18.16 | 12.31 / 13.38 | 13.38 | 1.38 | 13.36 |
| s11 | <= -7 dB | -12.83 / -16.83 | -14.82 / -14.26 | -14.34 / -15.19 | none / -20.11 | -11.18 / -17.58 | -14.26 | 7.257 | - |
| tune_center | <= 20 MHz | 5.896 / 1.201 | 10.07 / 4.195 | 10.57 / 3.618 | none / 0.582 | 159.2 / 4.401 | 4.401 | 15.6 | 4.401 |
| tune_low | <= 2.34 GHz | 2.446 / 2.315 |  |  |  |  | 2.315 | 0.02539 | 2.315 |
| tune_high | >= 2.54 GHz | 2.765 / 2.549 |  |  |  |  | 2.549 | 0.00922 | 2.549 |
| tune_step | <= 40 MHz | 54.26 / 39.08 |  |  |  |  | 39.08 | 0.923 | 39.08 |
| isolation | >= 30 dB | 106.8 / 85.12 | 101.5 / 82.25 | 114.4 / 86.11 | 114.3 / 87.85 | 100.7 / 81.52 | 81.52 | 51.52 | 81.52 |
| p1db | >= -25 dBm | -23.84 / -22.96 |  |  |  |  | -22.96 | 2.043 | -22.96 |
| power | <= 32 mW | 18.68 / 18.66 |  |  |  |  | 18.66 | 13.34 | - |
| main_tt | >= 12 dB | 17.32 / 15.88 |  |  |  |  | 15.88 | 3.878 | - |
| main | >= 12 dB | 17.32 / 15.88 | 14.91 / 13.48 | 18.53 / 17.16 | 17.71 / 17.86 | 12.98 / 13.08 | 13.08 | 1.08 | - |
| stability | >= 1 | 2.706 / 1.962 | 2.302 / 1.725 | 2.708 / 1.915 | 4.102 / 2.542 | 2.466 / 1.801 | 1.725 | 0.725 | - |
| gain_mismatch | >= 12 dB | 15.78 .. 16.74 (20 samples) |  |  |  |  | 15.78 | 3.776 | - |
| step_mismatch | <= 40 MHz | 38.94 .. 39.19 (20 samples) |  |  |  |  | 39.19 | 0.811 | - |
| model_agreement | <= 1 dB | none / 0.2009 | none / 0.198 | none / 0.2109 | none / 0.6204 | none / 0.6616 | 0.6616 | 0.3384 | 0.6616 |
| nf_tt (stretch) | <= 3.5 dB | 2.444 / 2.523 |  |  |  |  | 2.523 | 0.9767 | 2.523 |
| iip3 (stretch) | >= -15 dBm | none / -13.41 |  |  |  |  | -13.41 | 1.592 | -13.41 |

The project's own rows in the same release run (signoff/lna.toml; extracted):

| row | limit | figure (worst over its corners) | where |
|---|---|---|---|
| power_mcu (issue 18) | tran.pdc_mw <= 20 mW at tt | 18.663 mW | tt |
| lg_step | >= 15 dB, every corner | 17.17 dB (17.17-18.09) | ff_cold |
| lg_p1db | >= -20 dBm at tt | -18.26 dBm | tt |
| lg_s11 | <= -7 dB, every corner | -15.46 dB | ss_hot |
| lg_nf | <= 18 dB, every corner | 16.43 dB | ss_hot_cap_low |
| lg_shift | <= 10 MHz at tt | 8.92 MHz | tt |
| lg_settle | <= 1000 ns at tt | 79.1 ns | tt |

The schematic has no wiring capacitance since the core is drawn (the extraction supplies it,
about 110 fF on the tank), and the tank is trimmed on the extracted netlist, so on the schematic
the tuning range sits about 5% high: its ac run at ff_cold finds code 0's peak above the 2.9 GHz
sweep and is void ('none'), and tune_center misses at ss_hot_cap_low. The extracted column is
the one signed off. The stability row sweeps 0.1 to 20 GHz (design review C1): at every corner
the least mu lies at the sweep's top end, code 7, still falling there (stab prints
mu_min_at_top = 1), and the coils' lumped model, which has no self-resonance, bounds what the
sweep's upper part means. `signoff run signoff/lna_core.toml --release` (drc, lvs, pex, lef and
the locked row on the core alone: NF 2.58 / 3.51 / 1.95 / 1.82 dB at tt / ss_hot / ss_cold /
ff_cold with lna_core extracted and lna_trsw from its schematic) and `signoff run
signoff/lna_trsw.toml --release` (drc, lvs, pex, lef, isolation with lna_trsw extracted and the
core's schematic, and the switch's own transmit rows) end SIGNOFF PASS.

**Power (issue 18).** The output stage's push-pull followers (docs/notes/s2d-output-stage-choice.md)
take the LNA from 29.47 mW (issue 14's CI run, extracted, tt) to 18.66 mW at tt (tran,
extracted, this release; 15.76-21.66 mW over the five corners): 10.37 mA,
under the plan's 10.5 mA ledger. By block (blk_lna_bias at tt, schematic, before / after): bias
0.251 / 0.251 mA, cascode 3.493 / 3.494, s2d tail 3.505 / 3.506, output stage 9.135 / 3.118
(two sinks of 4.567 / 1.559), in all 16.384 / 10.370 mA, which times 1.8 V is the extracted
transient's 18.66 mW within 0.01 mW. The sinks' current is a mirror of the tail's finger:
1.433-1.663 mA over the five corners, -8% / +7% of tt's. The compression budget (`make
compress`, schematic; docs/notes/compression-budget.md): the pair compresses first at tt (its own
1 dB point at -22.78 dBm) and the input stage at ss_hot (-21.91 dBm); the output stage is within
0.02 dB of its small-signal gain at the P1dB and 0.04-0.05 dB at -5 dBm, where the pair is fully
steered, so its own 1 dB point lies at least 17.8 dB (tt) and 16.9 dB (ss_hot) beyond the first
stage's (the plan: 2 dB; a lower bound that the pair's swing sets). The datasheet's "Power
budget" has each line of the plan's step-6 table before and after.

Gain and bank Q at every code (ac, extracted, tt, this release; bank Q through its drawn straps).
The tank is 81% (code 0) to 92% (code 7) MIM (docs/notes/tank-mim-share.md, a scratch run of
the tank's capacitance with the MIM's value moved 10%, on an earlier tree; the plan's former 65%
line is withdrawn):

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

Other figures of the same extracted run, for the design review (docs/design-review.md):

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_cap_low |
|---|---|---|---|---|---|
| gain peaks, code 0 .. 7 (GHz) | 2.549 .. 2.315 | 2.436 .. 2.198 | 2.436 .. 2.197 | 2.670 .. 2.441 | 2.660 .. 2.444 |
| best code | 3 | 0 | 0 | 7 | 7 |
| incident to tank / tank to output (dB) | 26.42 / -10.21 | 25.31 / -11.45 | 27.03 / -9.51 | 27.06 / -8.90 | 25.15 / -11.77 |
| bank Q, least over the codes | 86.9 | 60.6 | 81.5 | 87.2 | 76.8 |
| output imbalance (dB / deg) | -0.11 / -0.0 | -0.07 / -1.1 | -0.03 / -0.6 | -0.18 / +0.4 | -0.19 / -0.9 |
| vdd ripple at -25 dBm (mV) | 7.1 | 5.8 | 7.1 | 8.3 | 6.6 |
| antenna impedance in transmit (ohm) | 16.5 + j149 | 20.8 + j152 | 17.0 + j153 | 13.0 + j144 | 20.8 + j144 |
| settle time from power-up (ns) | 672 | 667 | 1117 | 597 | 822 |
| reference headroom (V) | 0.62 | 0.39 | 0.41 | 0.86 | 0.44 |
| supply power (mW) | 18.66 | 15.76 | 15.84 | 21.66 | 16.69 |
| model's transmit-gain error, both modes (dB; tx_err_db, design review D2) | 0.019 | 0.020 | 0.021 | 0.023 | 0.023 |

Supply power is a row at tt only (the locked 32 mW and the project's 20 mW); at ff_cold it is
21.66 mW, under the plan's 26 mW for every corner.

The drawn switch against its schematic was compared in issue 13 (docs/notes/trsw-drawn-g-load.md,
the s2d as before its rework and the class-A followers in both; not run again): NF within -0.019
to +0.016 dB, isolation 1.3 to 2.4 dB lower, S11 no corner worse with XCS at 30 um, 0.276 ohm in
the shunt path, and 32.8 fF at g against the plan's 20 fF (a plan figure in signoff/pending).

From schematic runs (they probe inside the core, `--schematic`, every corner; `signoff sim
signoff/lna.toml margins noiseshare --schematic --corner (the five) --samples 0 -j 2`,
2026-12-23, this circuit): the s2d tail, its cascode and the follower sinks keep at least 0.064,
0.130 and 0.269 V over Vdsat (M1 0.096 V; all at ss_hot_cap_low or ss_hot); the followers' share
of F-1 is 0.055 at tt (0.113 at ss_hot), the s2d pair's 0.134. In transmit under +10 dBm from
the transmitter (txsig with lna_trsw extracted, `signoff run signoff/lna_trsw.toml --release`,
rows tx_swing and tx_stress) the gate's peak is at most 0.181 V (ss_hot_cap_low; plan 0.2 V) and
no transistor sees more than 1.977 V (ff_cold: the cascode's switched tank group, drain on the
tank at the on-chip supply's peak, gate at vss in transmit; txsig now covers the switched groups'
gates, design review D4). Receive after transmit (rxtx, extracted, tt, from the README's `make` on a clean clone of
6e0b4a9, 2026-12-23): the gain is back within 1 dB 335 ns after tx falls and within 0.05 dB after
490 ns (issue 13's tree: 210 and 350 ns; docs/notes/rxtx-recovery.md). No row judges it, and no
run separated what slowed it since issue 13 (the low-gain mode's drivers and bypasses on vcas,
which tx pulls to vss, came in between).

## Crossings

Run once, outside CI (`make crossings`, 2026-12-23, on issue 18's circuit, the push-pull output stage): the whole LNA's ac and noise
on the extracted cells, and each block's bench (benches/blocks/, schematic), at the two crossings
of the specification's ranges that no locked corner covers. Both meet every row that applies
there; neither needed a corner of its own. (`make crossings` prints each row judged at a
crossing where the specification does not judge it: the tuning span and steps, rows at tt only.)

| crossing | NF (dB) | gain (dB) | S11 (dB) | tune_center (MHz) | peaks (GHz) | top step (MHz) | imbalance (dB / deg) |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, res and cap low (ff_cold with --at temp=85 --at vdd=1.62) | 3.29 | 13.85 | -19.08 | 0.05 | 2.440 .. 2.665 | 37.4 | -0.28 / -0.1 |
| ff, 1.98 V, -40 C, res and cap high (ff_cold_cap_high) | 1.77 | 18.46 | -15.20 | 7.3 | 2.196 .. 2.447 | 42.3 | -0.07 / +0.7 |

The block benches ran at both crossings (currents, margins, bank C and Q, input match): the
least margin there is the s2d tail's 0.170 V over Vdsat at the hot one.

A one-off sensitivity run with the coils' metal tempco (+0.39 %/K on each coil's resistor; the
specification and every row hold Q; `make coil-tempco`, 2026-12-23, on issue 18's circuit,
extracted) no longer keeps every row: at ss_hot_cap_low the ac gain would read 11.90 dB and the
transient gain (main) 11.61 dB against 12 dB (13.38 and 13.08 dB with Q held), and main at ss_hot
12.04 dB. The tempco takes 1.46-1.48 dB at the hot corners as before; the push-pull stage's
drawing left them 0.2 dB lower to start from. It gates nothing and stands in signoff/pending as a
figure of the project's own (docs/notes/coil-tempco-sensitivity.md; design review C6: a
gm-holding bias).

## On a fresh machine

    make          # the main job: the drawn core, then every bench at tt, then the table of their figures
    make check    # the tests (make test), the drawn core, make lef, make antenna, then `signoff run`
                  # on every configuration in signoff/
    make lef      # build/lef/CELL.lef for each drawn cell (lna_core, lna_trsw), by Magic's `lef write -hide`
    make antenna  # Magic's antenna check on each drawn cell: fails on any violation, an unread report
                  # or a cell whose GDS is missing

Both need ngspice 45, python3 with KLayout's module (`PYTHON_EXE`, default python3), make, Magic,
netgen and KLayout, Verilator 5 with g++ (the model's benches), the SKY130 kit under `PDK_ROOT`
(default /opt/pdk) and the `signoff` command, which the project needs and does not ship: it is
the sign-off tool of these machines (`signoff help`). `make test` runs the measurement tests
(tests/run.py) and the model's Verilator bench (`make model-tb`). `make lef` and `make antenna`
(tools/magic_views.py) work on the drawn cells that the Makefile's DRAWN_CELLS lists, each in its
run folder under build/lef/run/ or build/antenna/, and fail on a cell whose GDS is not built.
signoff's drawn checks leave antennas out, so `make antenna` is the project's own: zero
violations on lna_core and lna_trsw (docs/notes/layout-antenna-c7.md; Magic prints a violation
only after `antennacheck debug`, docs/notes/antenna-check-silent.md). The Verilog stubs of the
drawn macros, views/lna_core.v and views/lna_trsw.v, are checked against their subcircuits by
tests/test_views.py (tools/stub_ports.py). Outside CI: `make blocks` runs
each block's own short bench (benches/blocks/blocks.toml), `make crossings` the crossings above,
`make char` signoff's ac, noise, iso, p1db and nfsweep benches at the five corners on the
extracted core (build/char), `make model-params` the model's parameter sets from those runs,
`make plots` the datasheet's curves from them (matplotlib from PyPI into build/venv), and `make
coil-tempco` the coils' tempco sensitivity run. CI (`.ci/run`) installs what it uses, prints
`signoff/pending`, and runs `make check` (about 25 minutes on 8 cores, most of it the transient
from power-up on the extracted core).

## Sign-off

`signoff run signoff/lna.toml` judges every row of the specification with lna_core and lna_trsw
both extracted; `signoff run signoff/lna_core.toml` the drawn core's DRC, LVS, extraction, LEF and
its own noise row; and `signoff run signoff/lna_trsw.toml` the drawn switch's DRC, LVS, extraction
and LEF, the locked isolation row, and two rows of the project's own on what the switch guards in
transmit (tx_swing: v(g) <= 0.2 V peak under +10 dBm from the transmitter; tx_stress: no
transistor beyond 1.98 V), with the core from its schematic files there and ss_hot_cap_low added
to the lock's four corners, where the swing is largest. The last line of each run is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason. The locked limits are `signoff/lna.limits.toml`,
`signoff/lna_core.limits.toml` and `signoff/lna_trsw.limits.toml`, equal copies of the project's
lock, never edited.

Planted faults, each a patch applied to a copy whose first lines say it is a deliberate test bug:
the tune bits swapped in lna.spice (fails tune_step); the cascode's steering split put back at
12/13 um in schematic and drawing (every code's high gain about 1.3 dB lower while the other rows
hold; fails model_agreement, plan review P3); the mode drivers' inputs swapped in schematic and
drawing, so that lowgain low gives low gain (fails lg_step); each push-pull sink's coupling MIM
taken from its own side's drain in schematic and drawing (issue 18: the sinks then pull in phase
with their followers and the gain collapses; fails the gain row); a via left out of the bank's
drawing (fails lvs); and the TR switch's driver input tied to vss in schematic and drawing, so
that the shunt switch is never driven (fails tx_swing). All six are caught (below). The issue
that asked for the last one aimed it at the isolation row, which it cannot fail: the cascode,
turned off in transmit, keeps 87 dB of isolation alone (docs/notes/trsw-fault-not-caught.md). A
seventh, tests/faults/model_param_1db.patch, one model parameter 1 dB off, makes the model's own
Verilator bench fail (run once by hand: docs/notes/model-tb-1db-patch.md).

Release of issue 18 (2026-12-23, `signoff run CONFIG --release` on each configuration, on main at
commit 50cef44; the CI run on a clean clone judges all three configurations again):

| configuration | last line | checks |
|---|---|---|
| signoff/lna.toml | SIGNOFF PASS lna | lock; spec 23 of 23 rows met with both cells extracted at their corners and in 20 mismatch samples (stretch rows printed: nf_tt 2.52 dB, iip3 -13.41 dBm on the model); faults 4 of 4 caught (tune_bits_swapped fails tune_step, 166.5 MHz at tt; mode_gates_inverted fails lg_step, -17.2 to -18.1 dB; steering_split_reverted fails model_agreement, 1.24-1.48 dB; s2d_sink_drive_same_side fails gain, -1.1 to 5.8 dB at the five corners) |
| signoff/lna_core.toml | SIGNOFF PASS lna_core | lock; drc (KLayout and Magic); lvs; pex (7.50 pF of wiring); lef; spec (its NF row: 1.82-3.51 dB); faults 1 of 1 caught (bank_missing_via fails lvs) |
| signoff/lna_trsw.toml | SIGNOFF PASS lna_trsw | lock; drc (KLayout and Magic); lvs; pex; lef; spec (isolation 97.6 dB least, tx_swing 0.181 V, tx_stress 1.977 V, five corners); faults 1 of 1 caught (trsw_gate_undriven fails tx_swing, 4.8-5.5 V) |

`signoff/pending` holds no part of the specification: every row is met with both cells
extracted. It lists, as rows of the project's own that gate nothing, one plan figure still missed
(the drawn switch's capacitance at g, 32.8 fF against the plan's 20 fF) and one finding on the
transient benches' reading (their tone gains read about 0.135 dB low, the conservative side).

## Benches and measurements

Plain ngspice decks under benches/, each with the plan's fixture (`benches/fixture.inc`: 50 ohm
antenna source, supply through 1 nH and 0.5 ohm, 50 uA reference, tune, tx and lowgain pins
through 1 kohm, lowgain low, 60 ohm and 2 x 100 fF load). The low-gain mode's benches raise
lowgain after finding the (high-gain) best code: aclg (every code's low-gain curve, the best
code's peak against high gain's, low-gain S11, the supply power in each mode), lgstep (one ac
point a mode at the best code: the step; the short bench that the mode fault reruns), noiselg,
p1dblg (the p1db stimulus in low gain) and lgsettle (one transient that toggles lowgain twice
under a -40 dBm tone; each mode's final level read where it has settled, or the run fails);
iso also prints transmit with lowgain high, over high gain's receive (rx_tx_lg_db) and over low
gain's (lg_rx_tx_db, the low-gain model set's iso_db). Each finds the best code itself (`benches/bestcode.inc`),
stepping the codes with `alter` on the pin sources and no reset, so all codes share one mismatch
draw. The row benches read the core's ports only; margins, noiseshare and txsig probe inside the
core and run with `--schematic` in signoff/lna.toml (txsig also runs in signoff/lna_trsw.toml,
where the core is schematic and the switch extracted); rxtx measures receive after transmit; stab
sweeps 0.1 to 20 GHz and says whether its least mu lies at the sweep's top end. `benches/post.py` reads
what a deck wrote and prints the figures; its measurements (`benches/lnameas.py`) and the table
generator (`tools/rows_table.py`) are tested by `tests/test_meas.py` on known answers: a matched
3 dB pad for the noise method, one-pole curves for the low-gain step, peak shift and band S11,
exponential envelopes settling in both directions (unequal times in both orders) for lgsettle,
parallel RLC tanks in rising, falling and bit-swapped order for
the peak and step finder, a tank outside the sweep, two-ports with a -10 mS input for the
stability method and a dip inside the sweep and at its top end, a tone recovering from a known release, worst corners in both orders, and
missing or garbled files, which must fail. The model bench (`benches/model.py`, a command bench:
it writes its own deck around $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice at 2.43-2.45
GHz for every code, then the committed model under Verilator, model/lna_model_meas.sv) and the
parameter sets' fits (`tools/model_params.py`, `benches/lnameas.py`) are tested by
`tests/test_model.py`: a one-pole bandpass's peak and half-power bandwidth, a1, a3 and the soft
limit recovered from a synthetic compression run, IIP3 from a cubic of known coefficients,
gain_err_db's worst over the codes with unequal errors in both orders and its sign, the
transmit check's worst mode in both orders and signs and its reading of the deck's best code,
the low-gain set's iso_db from iso's lg_rx_tx_db (17 dB apart from rx_tx_lg_db there), the
parameter file's writer and reader against the model's own good and bad cases, and missing,
garbled, void or schematic runs (or runs with the switch from its schematic), which must fail.
The datasheet's readers (`tools/datasheet_plots.py`, `tools/datasheet_table.py`) are tested by
`tests/test_datasheet.py`; the stubs' port check and the antenna check's reading
(`tools/stub_ports.py`, `tools/magic_views.py`) by `tests/test_views.py`, on stubs with a port
missing or swapped and on small cells drawn at test time with and without a violation.
`tests/test_probes.py` (tools/probe_paths.py) resolves every path that a deck in benches/ and
benches/blocks/ takes into the schematic (device probes `@m.PATH[...]`, noise generators, nets
inside instances) and every prefix of post.py's NOISE_GROUPS against the schematic as it stands
(the decks' instance lines, the .subckt files under spice/, the kit's subcircuits), and fails
naming each that reaches no device, and on a MOS or resistor of the LNA in no noise group
(design review D4); its own cases (tests/cases/probes/) slip a device's name, a net, a kit
device's kind, a deck's syntax and a spice file.
`benches/nfsweep.sp` gives the datasheet's NF curve; no row uses it. The compression budget (bench compress, `benches/blocks/lna_compress.sp`, `make compress`: tt and ss_hot on the schematic, since it probes the tank and the s2d pair's drains) steps p1db's tone on to -5 dBm and names the stage that compresses first, each stage's compression at the P1dB and its own 1 dB point (docs/notes/compression-budget.md); no row uses it, and `tests/test_compress.py` tests its measurement on chains of limiters of known limits.

Design failures met on the way are in docs/notes/, the design review's findings with the runs
that answer them in docs/design-review.md and doc/design_review.rst.
