# bloom-tank 2.4 GHz tunable receive LNA (SKY130)

Transistor-level IP: the receive front end of a 2.4 GHz wireless microcontroller, on SKY130's
1.8 V devices. It shares the antenna pin with the transmitter through a TR switch, amplifies with
an inductively degenerated cascode whose load tank is tuned by a 3-bit binary-weighted switched
MIM bank, and drives a passive image-reject mixer's 60 ohm port differentially through a
single-to-differential stage and source followers. The specification asks a noise figure of
5.0 dB or better, after extraction, at every corner. A second mode for strong signals, low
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
                                │       M1 200 um lvt  │      │    pair, followers ──► outn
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
| spice/lna_s2d.spice | lna_s2d | MIM-coupled degenerated pair (both gates from vcm through equal RC), loads on their own filtered supply, cascoded tail, nfet followers |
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

lna_core is 419 x 256 um (107,344 um2, signoff's lna_core.area_um2) and carries 7.56 pF of
extracted wiring capacitance (the sum of the capacitors in signoff's extracted netlist at tt,
2026-12-23). lna_mode (the gain-mode drivers and their two 1 pF bypasses) stands right of
XCT, its ghg and glg lines straight from the cascode's switched groups (docs/notes/layout-mode-groups.md). The bank stands as rows of one unit MIM with each bit's switch
beside its caps; the s2d pair and followers are interdigitated with dummies, the pair's islands
ending on drains so that its sources carry the schematic's junction (docs/notes/s2d-pair-source-area.md),
its loads and degeneration matched strips; the mirrors are in common centroid; the decoupling MIM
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

This table is issue 13's release run, on the tree before the low-gain mode, and was not made
again: on this tree `signoff run signoff/lna.toml --release` (2026-12-23) met all 22 rows (the
16 here and the six low-gain rows) with both cells extracted, but its folder was emptied by a
later run before its table was printed; the finger split lowered the high gain at 2.44 GHz by
about 0.25 dB (16.52 to 16.27 dB at tt, ac, extracted) and the NF at tt went from 2.50 to
2.56 dB (noise, extracted; `make char`). The low-gain mode's figures at every corner are in
docs/datasheet.md, "Low-gain mode", from this tree's `make char`. Issue 13's run: extracted,
`signoff run signoff/lna.toml --release` (lna_core and lna_trsw from their layouts, capacitance
only; the coils as lumped models; SIGNOFF PASS).
Schematic: `signoff sim signoff/lna.toml ac noise iso stab p1db tran --schematic --corner
tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 3 --out build/signoff/sch`. Each cell is
schematic / extracted; then the extracted worst over the row's corners and its margin to the
limit; the last column is the model's figure, worst over the same corners, where the model
carries one: its committed parameter sets (model/params: nf_db, iso_db, p1db_dbm, each code's
f0) and the model bench's Verilator runs in the extracted run (each corner's best model gain at
2.44 GHz, gain_err_db, iip3_dbm). Corners: tt (tt, 1.80 V, 27 C), ss_hot (ss, 1.62 V, 85 C, res
and cap high), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_cold (ff, 1.98 V, -40 C, res and
cap low), ss_hot_cap_low (ss, 1.62 V, 85 C, res and cap low). Rows set at tt alone were judged at
tt alone. The table is printed by `python3 tools/rows_table.py build/signoff/sch
build/signoff/lna model/params`.

| row | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_cap_low | worst (extracted) | margin | model (worst) |
|---|---|---|---|---|---|---|---|---|---|
| nf | <= 5 dB | 2.448 / 2.498 | 3.303 / 3.427 | 1.847 / 1.889 | 1.916 / 1.744 | 3.895 / 3.542 | 3.542 | 1.458 | 3.542 |
| gain | >= 12 dB | 17.43 / 16.52 | 15.57 / 14.66 | 18.55 / 17.68 | none / 18.23 | 12.48 / 13.87 | 13.87 | 1.865 | 13.84 |
| s11 | <= -7 dB | -12.72 / -17.26 | -14.72 / -14.42 | -14.3 / -15.51 | none / -21.28 | -11.06 / -17.73 | -14.42 | 7.425 | - |
| tune_center | <= 20 MHz | 1.656 / 1.674 | 14.76 / 5.487 | 15.34 / 4.827 | none / 1.656 | 154.5 / 4.212 | 5.487 | 14.51 | 5.487 |
| tune_low | <= 2.34 GHz | 2.442 / 2.314 |  |  |  |  | 2.314 | 0.02564 | 2.314 |
| tune_high | >= 2.54 GHz | 2.759 / 2.548 |  |  |  |  | 2.548 | 0.00849 | 2.548 |
| tune_step | <= 40 MHz | 53.84 / 38.98 |  |  |  |  | 38.98 | 1.023 | 38.98 |
| isolation | >= 30 dB | 106 / 85.95 | 99.94 / 83.2 | 114.1 / 86.83 | 114.6 / 88.61 | 99.16 / 82.48 | 82.48 | 52.48 | 82.48 |
| p1db | >= -25 dBm | -24.42 / -23.64 |  |  |  |  | -23.64 | 1.359 | -23.64 |
| power | <= 32 mW | 29.47 / 29.46 |  |  |  |  | 29.46 | 2.54 | - |
| main_tt | >= 12 dB | 17.12 / 16.18 |  |  |  |  | 16.18 | 4.176 | - |
| main | >= 12 dB | 17.12 / 16.18 | 15.09 / 14.27 | 18.06 / 17.29 | 17.46 / 17.92 | 13.17 / 13.57 | 13.57 | 1.569 | - |
| stability | >= 1 | 2.909 / 1.638 | 2.512 / 1.469 | 2.649 / 1.56 | 2.665 / 1.922 | 2.649 / 1.525 | 1.469 | 0.4691 | - |
| gain_mismatch | >= 12 dB | 16.11 .. 16.95 (20 samples) |  |  |  |  | 16.11 | 4.114 | - |
| step_mismatch | <= 40 MHz | 38.85 .. 39.08 (20 samples) |  |  |  |  | 39.08 | 0.919 | - |
| model_agreement | <= 1 dB | none / 0.1459 | none / 0.0288 | none / 0.0294 | none / 0.4267 | none / 0.5219 | 0.5219 | 0.4781 | 0.5219 |
| nf_tt (stretch) | <= 3.5 dB | 2.448 / 2.498 |  |  |  |  | 2.498 | 1.002 | 2.498 |
| iip3 (stretch) | >= -15 dBm | none / -14.11 |  |  |  |  | -14.11 | 0.893 | -14.11 |

The schematic has no wiring capacitance since the core is drawn (the extraction supplies it,
about 110 fF on the tank), and the tank is trimmed on the extracted netlist, so on the schematic
the tuning range sits about 5% high: its ac run at ff_cold finds code 0's peak above the 2.9 GHz
sweep and is void ('none'), and tune_center misses at ss_hot_cap_low. The extracted column is
the one signed off. The stability row sweeps 0.1 to 20 GHz (design review C1; the locked row's
words say 10 GHz, and the wider sweep can only find a lower mu): at every corner the least mu
lies at the sweep's top end, code 7, still falling there (stab prints mu_min_at_top = 1), and the
coils' lumped model, which has no self-resonance, bounds what the sweep's upper part means.
`signoff run signoff/lna_core.toml` (drc, lvs, pex, lef and the locked row on the core alone, NF
at tt / ss_hot / ss_cold / ff_cold with lna_core extracted) and `signoff run
signoff/lna_trsw.toml` (drc, lvs, pex, lef, isolation with lna_trsw extracted and the core's
schematic, and the switch's own transmit rows) end SIGNOFF PASS.

Gain and bank Q at every code (ac, extracted, tt; bank Q through its drawn straps). The tank is
81% (code 0) to 92% (code 7) MIM (docs/notes/tank-mim-share.md, a scratch run of the tank's
capacitance with the MIM's value moved 10%; the plan's former 65% line is withdrawn):

| code | fpk GHz | ftank GHz | gain at 2.44 GHz dB | gain at its peak dB | cbank fF | qbank | ctank fF |
|---|---|---|---|---|---|---|---|
| 0 | 2.5485 | 2.5532 | 15.14 | 16.53 | 217.2 | 86.3 | 1048 |
| 1 | 2.5095 | 2.5120 | 15.89 | 16.55 | 251.8 | 87.8 | 1084 |
| 2 | 2.4730 | 2.4733 | 16.38 | 16.55 | 285.9 | 88.1 | 1120 |
| 3 | 2.4383 | 2.4365 | 16.52 | 16.52 | 320.0 | 90.0 | 1156 |
| 4 | 2.4053 | 2.4014 | 16.28 | 16.48 | 354.1 | 90.0 | 1192 |
| 5 | 2.3732 | 2.3673 | 15.69 | 16.41 | 388.7 | 92.4 | 1228 |
| 6 | 2.3434 | 2.3356 | 14.91 | 16.32 | 422.3 | 93.5 | 1264 |
| 7 | 2.3144 | 2.3047 | 14.01 | 16.22 | 456.4 | 95.0 | 1301 |

Other figures of the same extracted run, for the design review (docs/design-review.md):

| figure | tt | ss_hot | ss_cold | ff_cold | ss_hot_cap_low |
|---|---|---|---|---|---|
| gain peaks, code 0 .. 7 (GHz) | 2.548 .. 2.314 | 2.435 .. 2.198 | 2.435 .. 2.196 | 2.672 .. 2.442 | 2.660 .. 2.444 |
| best code | 3 | 0 | 0 | 7 | 7 |
| incident to tank / tank to output (dB) | 26.71 / -10.19 | 25.59 / -10.93 | 27.31 / -9.63 | 27.43 / -9.20 | 25.44 / -11.58 |
| bank Q, least over the codes | 86.3 | 60.6 | 80.8 | 87.0 | 76.6 |
| output imbalance (dB / deg) | +0.04 / +1.4 | +0.06 / -2.7 | +0.19 / -1.6 | -0.20 / +2.6 | -0.32 / -1.1 |
| vdd ripple at -25 dBm (mV) | 7.4 | 6.0 | 7.3 | 8.6 | 6.8 |
| antenna impedance in transmit (ohm) | 16.5 + j149 | 20.9 + j152 | 17.0 + j153 | 13.0 + j144 | 20.8 + j144 |
| settle time from power-up (ns) | 807 | 707 | 1182 | 692 | 337 |
| reference headroom (V) | 0.62 | 0.39 | 0.41 | 0.86 | 0.44 |
| supply power (mW) | 29.5 | 24.4 | 24.7 | 34.6 | 26.5 |

Supply power is a row at tt only; at ff_cold it is 34.6 mW.

The drawn switch against its schematic (ac, noise and iso on signoff/lna.toml at the five
corners, `--samples 0 -j 2`, lna_core extracted in both; the schematic switch from the same
command on commit fd14ede, before the switch was drawn, with its 38 um XCS; the drawn one with
its 30 um XCS, which re-centres the match on the 32.8 fF that the drawing puts on g:
docs/notes/trsw-drawn-g-load.md; the s2d as before its rework in both):

| corner | S11 dB | NF dB | isolation dB | antenna impedance in transmit (ohm) |
|---|---|---|---|---|
| tt | -15.61 -> -17.22 | 2.659 -> 2.652 | 87.63 -> 85.95 | 15.6 + j159.0 -> 16.5 + j148.8 |
| ss_hot | -14.26 -> -14.40 | 3.646 -> 3.647 | 84.49 -> 83.19 | 19.7 + j161.1 -> 20.9 + j152.3 |
| ss_cold | -14.28 -> -15.49 | 2.041 -> 2.023 | 88.35 -> 86.82 | 16.0 + j161.5 -> 17.0 + j152.7 |
| ff_cold | -16.68 -> -21.26 | 1.850 -> 1.842 | 91.05 -> 88.62 | 12.2 + j156.2 -> 13.0 + j144.4 |
| ss_hot_cap_low | -16.38 -> -17.69 | 3.681 -> 3.697 | 83.98 -> 82.48 | 19.7 + j155.5 -> 20.8 + j143.6 |

The plan's budget for the drawn switch: NF within 0.05 dB (met: -0.019 to +0.016 dB), isolation
within 3 dB (met: 1.3 to 2.4 dB lower), S11 within 0.5 dB (no corner worse; four corners 1.2 to
4.6 dB better, with XCS re-sized), 0.3 ohm in the shunt path (met: 0.276 ohm of drawn wiring and
strap), 20 fF at g (missed: 32.8 fF, about 20 fF of it the shunt nfet's own S/D strips; a plan
figure in signoff/pending). With 38 um of XCS the drawn load had moved S11 by +2.9 to +4.7 dB.

From schematic runs (they probe inside the core, `--schematic`, every corner; margins on
2026-12-23 on this tree): the s2d tail, its cascode and the follower sinks keep at least 0.064,
0.128 and 0.235 V over Vdsat (margins; M1 0.097 V, all at ss_hot_cap_low or ss_hot). In transmit
under +10 dBm from the transmitter (txsig with lna_trsw extracted, `signoff run
signoff/lna_trsw.toml`, rows tx_swing and tx_stress) the gate's peak is at most 0.181 V
(ss_hot_cap_low; plan 0.2 V) and no transistor sees more than 1.973 V (ff_cold, a bank switch at
the on-chip supply). Receive after transmit (rxtx, extracted, tt: tx falls with a -40 dBm tone at
the antenna): the gain is back
within 1 dB 210 ns later and within 0.05 dB after 350 ns, set by M1's gate recharging through
its 110 kohm feed against XCS (docs/notes/rxtx-recovery.md). The wake-up from power-up (the
table's settle time) is shorter than before for the same reason: XCS went from 2.9 to 1.8 pF.

## Crossings

Run once, outside CI (`make crossings`, 2026-12-23, on this tree): the whole LNA's ac and noise
on the extracted cells, and each block's bench (benches/blocks/, schematic), at the two crossings
of the specification's ranges that no locked corner covers. Both meet every row that applies
there; neither needed a corner of its own. (`make crossings` prints each row judged at a
crossing where the specification does not judge it: the tuning span and steps, rows at tt only.)

| crossing | NF (dB) | gain (dB) | S11 (dB) | tune_center (MHz) | peaks (GHz) | top step (MHz) | imbalance (dB / deg) |
|---|---|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, res and cap low (ff_cold with --at temp=85 --at vdd=1.62) | 3.24 | 14.31 | -19.56 | 0.5 | 2.441 .. 2.666 | 37.4 | -0.38 / +2.3 |
| ff, 1.98 V, -40 C, res and cap high (ff_cold_cap_high) | 1.74 | 18.82 | -15.76 | 7.6 | 2.196 .. 2.448 | 42.4 | +0.15 / +3.3 |

The block benches ran at both crossings (currents, margins, bank C and Q, input match): the
least margin there is the s2d tail's 0.170 V over Vdsat at the hot one.

A one-off sensitivity run with the coils' metal tempco (+0.39 %/K on each coil's resistor; the
specification and every row hold Q; `make coil-tempco`, 2026-12-23, on this tree, extracted)
keeps every row: the thinnest are the transient gain at ss_hot_cap_low, 12.08 dB (0.08 dB over
12), and the ac gain there, 12.37 dB (docs/notes/coil-tempco-sensitivity.md; design review C6).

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
12/13 um in schematic and drawing (the high-gain tank group 10 um, the always-on steering group
13 um: every code's high gain about 1.3 dB lower while the other rows hold; fails
model_agreement, plan review P3); a via left out of the bank's drawing (fails lvs); and the
TR switch's driver input tied to vss in schematic and drawing, so that the shunt switch is never
driven (fails tx_swing: 4.8-5.5 V peak at g); and the mode drivers' inputs swapped in schematic
and drawing, so that lowgain low gives low gain (fails lg_step: -17.1 to -18.1 dB at the five
corners). All five are caught. The issue that asked for the
last one aimed it at the isolation row, which it cannot fail: the cascode, turned off in
transmit, keeps 87 dB of isolation alone (docs/notes/trsw-fault-not-caught.md). A fifth,
tests/faults/model_param_1db.patch, one model parameter 1 dB off, makes the model's own Verilator
bench fail (run once by hand: docs/notes/model-tb-1db-patch.md).

Release of issue 13 (2026-12-23, `signoff run CONFIG --release` on each configuration, on the
tree before the low-gain mode; on this tree the release run of signoff/lna.toml met all 22 rows
and caught mode_gates_inverted and steering_split_reverted, and tune_bits_swapped's patch,
which no longer applied, was mended; the CI run on a clean clone judges all three
configurations again):

| configuration | last line | checks |
|---|---|---|
| signoff/lna.toml | SIGNOFF PASS lna | lock; spec 16 of 16 rows met with both cells extracted at their corners and in 20 mismatch samples (stretch rows printed: nf_tt 2.50 dB, iip3 -14.11 dBm on the model); faults 2 of 2 caught (tune_bits_swapped fails tune_step, 166 MHz; steering_split_reverted fails model_agreement, 1.37-1.43 dB at the five corners) |
| signoff/lna_core.toml | SIGNOFF PASS lna_core | lock; drc (KLayout and Magic); lvs; pex; lef; spec (its NF row: 1.80-3.47 dB); faults 1 of 1 caught (bank_missing_via fails lvs) |
| signoff/lna_trsw.toml | SIGNOFF PASS lna_trsw | lock; drc (KLayout and Magic); lvs; pex; lef; spec (isolation 97.1 dB least, tx_swing 0.181 V, tx_stress 1.973 V, five corners); faults 1 of 1 caught (trsw_gate_undriven fails tx_swing) |

`signoff/pending` holds no part of the specification: every row is met with both cells
extracted. It lists one plan figure still missed, a row of the project's own that gates nothing:
the drawn switch's capacitance at g (32.8 fF against the plan's 20 fF).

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
