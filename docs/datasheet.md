# bloom-tank 2.4 GHz tunable receive LNA on SKY130: datasheet

A low-noise amplifier for the receive side of a 2.4 GHz wireless microcontroller, on SKY130's
1.8 V devices. It shares the antenna pin with the transmitter through an on-chip TR switch,
amplifies with an inductively degenerated cascode whose load tank is tuned by a 3-bit
binary-weighted switched MIM bank, and drives a passive image-reject mixer's 60 ohm RF port
differentially.

**How to read the figures.** Each figure is marked with what it came from and names its run:

- *extracted*: transistors, with the netlists of both drawn cells, lna_core and lna_trsw,
  extracted from their layouts by signoff (Magic, capacitance only; the series metal that no
  extraction carries, the input loop's and the straps between the two cells, stands in
  spice/lna.spice), and the three coils as lumped models, which stay outside both cells. Every
  figure marked extracted here was read from a run whose cells.spice says "lna_core, extracted by
  Magic" and "lna_trsw, extracted by Magic".
- *schematic*: transistors, with lna_core's and lna_trsw's hand-written schematics.
- *model*: the real-number SystemVerilog model (model/lna_model.sv) under Verilator, with the
  committed parameter set of that corner.

Runs named below:

- **release (issue 14)**: `signoff run signoff/lna.toml` on this tree (2026-12-23), every row at
  its corners with both cells extracted, read from the clean copy that its fault check simulates
  (build/signoff/lna/faults/clean-spec/run): the tables "Every row of the specification" and the
  low-gain mode's rows. The same tree's `--release` run met all 22 rows and caught two of its
  three faults; the third's patch no longer applied to lna.spice (lowgain added) and was mended.
- **char**: `make char`, that is `signoff sim signoff/lna.toml ac noise iso p1db nfsweep aclg
  noiselg p1dblg --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 5 --out
  build/char` (2026-12-23, this tree), with both cells extracted; the model's parameter sets, the
  plots and the low-gain mode's table come from it.
- **issue 13 release**: `signoff run signoff/lna.toml --release` and `signoff run
  signoff/lna_trsw.toml --release` on the tree before the low-gain mode (2026-12-23, both SIGNOFF
  PASS). The sections "Gain, centre frequency and bank Q at every code", "Compression and IIP3"
  (its table), "Transmit mode", "Power, wake-up and receive after transmit", "Crossings" and
  "Coil temperature coefficient" give that run's figures and were not run again: the finger
  split lowered the high gain at 2.44 GHz by about 0.25 dB (16.52 to 16.27 dB at tt) and moved
  the gain peaks down by about 5 MHz, and the every-row table above has this tree's figures.
- **crossings**: `make crossings` (2026-12-23), outside CI.
- **rxtx**: `signoff sim signoff/lna.toml rxtx --corner tt --samples 0` (2026-12-23), extracted.

Corners: tt (tt, 1.80 V, 27 C); ss_hot (ss, 1.62 V, 85 C, res and cap high); ss_cold (ss,
1.62 V, -40 C, res and cap high); ff_cold (ff, 1.98 V, -40 C, res and cap low); ss_hot_cap_low
(ss, 1.62 V, 85 C, res and cap low).

## Views

| view | file | what it is |
|---|---|---|
| schematic | spice/lna.spice (top), spice/lna_core.spice and its four blocks, spice/lna_trsw.spice, spice/coil.spice | hand-written SPICE subcircuits, one block a file |
| layout | layout/lna_core.py with one file a block (`make gds`: build/gds/lna_core.gds); layout/lna_trsw.py (build/gds/lna_trsw.gds) | the two drawn macros, each DRC clean (KLayout's and Magic's decks), LVS-matched and with no antenna violation (`make antenna`) |
| extracted | made by signoff from the layout | what every row is judged on |
| model | model/lna_model.sv, model/params/lna_CORNER.txt | real-number SystemVerilog for the chip's top-level simulations |
| LEF | build/lef/lna_core.lef, build/lef/lna_trsw.lef (`make lef`, not committed) | each drawn macro's abstract, by Magic's `lef write -hide` from its GDS: pins on the drawn labels, everything else obstructed |
| Verilog stub | views/lna_core.v, views/lna_trsw.v | each drawn macro's ports as a module with no body, for a digital top that places them |

The IP has no logic that needs an RTL flow: the tune code and the transmit pin are static
levels, and CMOS inverters inside lna_bank, lna_trsw and lna_bias turn them into switch-gate
levels. There is no clocked logic and no Liberty; the digital views are the model and the
macros' port stubs below.

### Views for integration

The chip's top places two drawn macros, lna_core and lna_trsw, and draws what lies between them;
the top-level subcircuit `lna` (spice/lna.spice) is the schematic of that assembly and has no
layout of its own, so it has no LEF and no stub (design review Q5).

**LEF.** `make lef` writes build/lef/CELL.lef for each drawn cell from build/gds/CELL.gds
(tools/magic_views.py, Magic with the kit's magicrc, in a run folder under build/lef/run/).
lna_core.lef: CLASS BLOCK, 408.000 x 256.190 um, 12 pins, li1 to met5 obstructed apart from the
pins; signoff's lef check, which signoff/lna_core.toml points at it, passes (size; 12 pins, each
on its own net's metal; no metal outside a PIN or OBS) in `signoff run signoff/lna_core.toml`
(2026-12-23, SIGNOFF PASS). lna_trsw.lef: CLASS BLOCK, 57.700 x 31.700 um, 6 pins; signoff's lef
check passes in `signoff run signoff/lna_trsw.toml` (2026-12-23, SIGNOFF PASS).

Where lna_core's pins are (um from the macro's lower-left corner, from its LEF):

| pin | layer | where |
|---|---|---|
| vdd | met5 | top edge, x 261.19-307.60 (the sheet over the decoupling: Ld's foot) |
| tank | met5 | top edge, x 309.20-313.20 |
| s | met4 | top edge, x 314.53-333.99 |
| g | met5 | top edge, x 334.60-336.60 |
| outp, outn | met4 | right edge, y 134.25-134.75 and 135.25-135.75 |
| tune2, tune1, tune0 | met4 | right edge, y 140.25-140.75, 141.25-141.75, 142.25-142.75 |
| iref, tx | met4 | right edge, y 32.75-33.25 and 33.75-34.25 |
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
| tune2..0, iref, outp, outn, vdd, vss | as "Ports and pin behaviour" below | lna_core | vss is one net with the substrate in both macros |

**Verilog stubs.** views/lna_core.v and views/lna_trsw.v declare each macro's ports in its
subcircuit's order, tune2..0 and tx as `input wire`, every other pin (analog and supply) as
`inout wire`, and nothing else. tests/test_views.py compares each with its subcircuit
(tools/stub_ports.py) in `make test`; a stub with a port left out, with two ports swapped, or
garbled, and a missing file, fail it.

**Antenna rules.** signoff's drawn checks leave antennas out, so `make antenna` runs Magic's
antenna check (the kit's rules: partial model, 400 on each metal's sidewall area over the gate
area) on each drawn cell. lna_core and lna_trsw: 0 violations (`make antenna`, 2026-12-23, the
layouts as drawn; Magic prints violations only with its debug flag set, which the check sets:
docs/notes/antenna-check-silent.md). The
six gates that design review C7 found over 400 were mended: the kit's n+ / pwell diode
(0.72 um2) at the tune2, tune1, tune0 and tx pins, XMCD's gate tied to its own drain, and a met4
jumper on XMTCR's gate riser (docs/notes/layout-antenna-c7.md). The diodes also protect the
chip's route to those pins: Magic's LEF gives them ANTENNADIFFAREA 0.72. Its ANTENNAGATEAREA
there (0.909 on each tune pin, 0.87 on tx) counts the diode's 0.72 um2 as gate as well; the
gates themselves are 0.189 um2 (each tune input's first inverter) and 0.15 um2 (tx). g carries
M1's 30 um2 of gate and no diode (a diode there would add capacitance and noise at the LNA's
input); lna_trsw's shunt-switch drain puts diffusion on g once the strap joins them.

## Ports and pin behaviour

| pin | direction | behaviour |
|---|---|---|
| ant | RF in/out | the antenna pin, shared with the transmitter; 50 ohm system. Receive: matched by the series MIM network and Lg (S11 below). Transmit: the shunt switch grounds the LNA's gate and the pin looks like 13-21 ohm + j144-153 ohm (below) |
| outp, outn | RF out | differential output into the mixer's RF port (60 ohm differential, about 100 fF a side of wiring). DC-coupled at the source followers' level (0.62 V at tt, 0.38 V at ss_cold; blk_lna_s2d, schematic, 2026-12-23); the mixer couples on its side. outp is in phase with the tank |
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

Printed by `python3 tools/datasheet_table.py build/signoff/lna` from the release run:

Every locked row of the specification (signoff/lna.limits.toml) from the runs in build/signoff/lna (benches ac, iso, model, noise, p1db, stab, tran; 2026-12-23). Each figure is marked with its netlist: ext = lna_core and lna_trsw extracted from their layouts (capacitance only), the coils lumped; sch = their schematics; model = the SystemVerilog model. 'none': the bench was not run there or its run is void. Worst and margin are over the corners the row is judged at; a negative margin is a miss; stretch rows gate nothing.

| row | what | limit | tt | ss_hot | ss_cold | ff_cold | ss_hot_cap_low | worst | margin |
|---|---|---|---|---|---|---|---|---|---|
| nf | noise figure at 2.44 GHz, best tune code | <= 5 dB | 2.498 ext | 3.427 ext | 1.889 ext | 1.744 ext | 3.542 ext | 3.542 | 1.458 |
| gain | gain at 2.44 GHz, best tune code | >= 12 dB | 16.52 ext | 14.66 ext | 17.68 ext | 18.23 ext | 13.87 ext | 13.87 | 1.865 |
| s11 | worst S11 from 2.40 to 2.48 GHz, best tune code | <= -7 dB | -17.26 ext | -14.42 ext | -15.51 ext | -21.28 ext | -17.73 ext | -14.42 | 7.425 |
| tune_center | distance from 2.44 GHz to the nearest gain peak of any tune code | <= 20 MHz | 1.674 ext | 5.487 ext | 4.827 ext | 1.656 ext | 4.212 ext | 5.487 | 14.51 |
| tune_low | lowest gain-peak frequency over the tune codes | <= 2.34 GHz | 2.314 ext |  |  |  |  | 2.314 | 0.02564 |
| tune_high | highest gain-peak frequency over the tune codes | >= 2.54 GHz | 2.548 ext |  |  |  |  | 2.548 | 0.00849 |
| tune_step | largest gain-peak step between adjacent tune codes | <= 40 MHz | 38.98 ext |  |  |  |  | 38.98 | 1.023 |
| isolation | receive gain over transmit-mode gain at 2.44 GHz, best tune code | >= 30 dB | 85.95 ext | 83.2 ext | 86.83 ext | 88.61 ext | 82.48 ext | 82.48 | 52.48 |
| p1db | input 1 dB compression at 2.44 GHz from a stepped transient, best tune code | >= -25 dBm | -23.64 ext |  |  |  |  | -23.64 | 1.359 |
| power | supply power in receive mode, from a transient | <= 32 mW | 29.46 ext |  |  |  |  | 29.46 | 2.54 |
| main_tt | whole circuit from power-up: transient gain of a -40 dBm 2.44 GHz tone, best tune code | >= 12 dB | 16.18 ext |  |  |  |  | 16.18 | 4.176 |
| main | whole circuit from power-up: transient gain of a -40 dBm 2.44 GHz tone, best tune code, every corner | >= 12 dB | 16.18 ext | 14.27 ext | 17.29 ext | 17.92 ext | 13.57 ext | 13.57 | 1.569 |
| stability | least Rollett mu (antenna port to differential output) from 0.1 to 10 GHz over every tune code | >= 1 | 1.638 ext | 1.469 ext | 1.56 ext | 1.922 ext | 1.525 ext | 1.469 | 0.4691 |
| gain_mismatch | gain at 2.44 GHz, best tune code, in each of 20 fixed-seed mismatch samples | >= 12 dB | 16.11 .. 16.95 ext (20 samples) |  |  |  |  | 16.11 | 4.114 |
| step_mismatch | largest tuning step in each of 20 fixed-seed mismatch samples | <= 40 MHz | 38.85 .. 39.08 ext (20 samples) |  |  |  |  | 39.08 | 0.919 |
| model_agreement | largest \|model - transistors\| gain at 2.44 GHz over the tune codes | <= 1 dB | 0.1459 model/ext | 0.0288 model/ext | 0.0294 model/ext | 0.4267 model/ext | 0.5219 model/ext | 0.5219 | 0.4781 |
| nf_tt (stretch) | noise figure at 2.44 GHz, best tune code (stretch) | <= 3.5 dB | 2.498 ext |  |  |  |  | 2.498 | 1.002 |
| iip3 (stretch) | IIP3 of the model, its third-order term fitted to the transistor compression run (stretch) | >= -15 dBm | -14.11 model/ext |  |  |  |  | -14.11 | 0.893 |

## Gain, centre frequency and bank Q at every code

Extracted, tt (char run, ac bench): each code's gain peak (parabola through the top three points
of the 2 MHz sweep), the tank's own resonance, the gain at 2.44 GHz and at the peak, the bank's
capacitance and Q at 2.44 GHz through its drawn straps, the whole tank's capacitance. The last
column is the model's half-power bandwidth from its parameter set lna_tt.txt, fitted to the same
run, whose f0 and g0 are the gain peak and the gain at peak of the first and fourth columns.

| code | gain peak GHz | tank GHz | gain at 2.44 GHz dB | gain at peak dB | bank fF | bank Q | tank fF | model bw MHz |
|---|---|---|---|---|---|---|---|---|
| 0 | 2.5485 | 2.5532 | 15.14 | 16.53 | 217.2 | 86.3 | 1048 | 335.0 |
| 1 | 2.5095 | 2.5120 | 15.89 | 16.55 | 251.8 | 87.8 | 1084 | 329.0 |
| 2 | 2.4730 | 2.4733 | 16.38 | 16.55 | 285.9 | 88.1 | 1120 | 323.7 |
| 3 | 2.4383 | 2.4365 | 16.52 | 16.52 | 320.0 | 90.0 | 1156 | 319.1 |
| 4 | 2.4053 | 2.4014 | 16.28 | 16.48 | 354.1 | 90.0 | 1192 | 315.1 |
| 5 | 2.3732 | 2.3673 | 15.69 | 16.41 | 388.7 | 92.4 | 1228 | 311.5 |
| 6 | 2.3434 | 2.3356 | 14.91 | 16.32 | 422.3 | 93.5 | 1264 | 308.5 |
| 7 | 2.3144 | 2.3047 | 14.01 | 16.22 | 456.4 | 95.0 | 1301 | 306.0 |

The least bank Q over the codes at each corner (char run, ac): 86.3 (tt), 60.6 (ss_hot), 80.8 (ss_cold), 87.0 (ff_cold), 76.6 (ss_hot_cap_low).

![Gain at each tune code, tt](plots/gain_codes.png)

The gain peaks at each corner (char run, ac, extracted; code 7 .. code 0) and the best code:

| corner | peaks GHz | largest step MHz | best code | gain at 2.44 GHz dB |
|---|---|---|---|---|
| tt | 2.3144 .. 2.5485 | 38.98 | 3 | 16.52 |
| ss_hot | 2.1976 .. 2.4345 | 39.62 | 0 | 14.66 |
| ss_cold | 2.1965 .. 2.4352 | 39.86 | 0 | 17.68 |
| ff_cold | 2.4417 .. 2.6717 | 38.11 | 7 | 18.23 |
| ss_hot_cap_low | 2.4442 .. 2.6598 | 35.48 | 7 | 13.87 |

The tuning span and step are rows at tt only (the specification); each corner holds a code
within 5.5 MHz of 2.44 GHz.

## Noise figure, S11 and gain against frequency

![Noise figure at the best code](plots/nf.png)

Extracted, char run (nfsweep, noise bench's method over 2.30-2.60 GHz at the best code; the
points at 2.44 GHz are the noise bench's): NF at 2.44 GHz 2.50 / 3.43 / 1.89 / 1.74 / 3.54 dB
at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low; the worst over 2.40-2.48 GHz 2.53 / 3.50 /
1.92 / 1.77 / 3.62 dB.

![S11 at the best code](plots/s11.png)

Extracted, char run (ac): the worst S11 over 2.40-2.48 GHz at the best code -17.3 / -14.4 / -15.5 / -21.3 / -17.7 dB at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low.

Output balance at 2.44 GHz, best code (char run, ac, extracted): outp/outn +0.04 dB / +1.4 deg (tt), +0.06 dB / -2.7 deg (ss_hot), +0.19 dB / -1.6 deg (ss_cold), -0.20 dB / +2.6 deg (ff_cold), -0.32 dB / -1.1 deg (ss_hot_cap_low). The plan asks 1 dB
and 5 deg: met at every corner on the drawn core since the s2d's rework
(docs/notes/s2d-balance-extracted.md).

## Compression and IIP3

![Gain against input power](plots/compression.png)

| corner | P1dB dBm (extracted, char run, p1db) | small-signal gain of the run dB | model IIP3 dBm (model bench, release run) | model IIP3 from a1/a3 dBm (its parameter set) |
|---|---|---|---|---|
| tt | -23.64 | 16.18 | -14.11 | -14.01 |
| ss_hot | -23.79 | 14.25 | -14.26 | -14.15 |
| ss_cold | -24.06 | 17.29 | -14.54 | -14.43 |
| ff_cold | -24.50 | 17.92 | -14.98 | -14.86 |
| ss_hot_cap_low | -24.18 | 13.55 | -14.65 | -14.54 |

P1dB is a row at tt only (at least -25 dBm): -23.64 dBm, 1.36 dB to spare (0.6 dB less than
before the s2d's rework, whose smaller degeneration gave the tail cascode its headroom:
docs/notes/s2d-balance-extracted.md); at ff_cold, where no row judges it, it is -24.50 dBm. IIP3 is the
stretch row on the model: its third-order term a3 is fitted so that the model's cubic is 1 dB
compressed at the transistors' P1dB, so its IIP3 is P1dB + 9.64 dB by construction; no
transistor two-tone run was made. The model's IIP3 printed by the model bench comes from a
two-tone run of the model (tones at 2.44 GHz +/- 2 MHz, -35 dBm each) and reads 0.10 dB below
the cubic's own at tt: the cubic also compresses the two fundamentals, by 3 a3 A^2 / a1 (0.18 dB
at -35 dBm), and the reading takes half of that. Above P1dB the
model's soft limit (vsat_v, fitted to the steps above P1dB) follows the transistor run within
0.24 dB rms at tt.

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

Figures (extracted: lna_core and lna_trsw from their layouts; `make char`, i.e. `signoff sim
signoff/lna.toml ac noise iso p1db nfsweep aclg noiselg p1dblg --corner
tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low --samples 0 -j 5 --out build/char`, 2026-12-23; the step
from the runs named below the table). Each at the high-gain best code:

| corner | best code | gain high / low at 2.44 GHz dB (ac, aclg) | step dB | NF low gain dB (noiselg) | S11 low gain, worst 2.40-2.48 GHz dB (aclg) | P1dB high / low dBm (p1db, p1dblg) | peak shift MHz (aclg) | supply power high / low mW (aclg) |
|---|---|---|---|---|---|---|---|---|
| tt | 3 | 16.27 / -1.32 | 17.59 | 13.66 | -19.65 | -23.38 / -18.30 | 8.41 | 29.49 / 29.49 |
| ss_hot | 0 | 14.42 / -3.39 | 17.80 | 16.18 | -15.45 | -23.62 / -20.67 | 6.29 | 24.51 / 24.51 |
| ss_cold | 0 | 17.45 / -0.26 | 17.71 | 12.02 | -17.26 | -23.87 / -19.45 | 7.38 | 24.69 / 24.70 |
| ff_cold | 7 | 17.90 / 0.77 | 17.14 | 11.08 | -22.17 | -24.10 / -16.71 | 12.24 | 34.67 / 34.67 |
| ss_hot_cap_low | 7 | 13.61 / -4.46 | 18.07 | 16.58 | -19.05 | -23.97 / -21.35 | 5.62 | 26.51 / 26.51 |

The project's own rows (signoff/lna.toml, not locked) judge lg_step >= 15 dB, lg_s11 <= -7 dB
and lg_nf <= 18 dB at every corner, and lg_p1db >= -20 dBm, lg_shift <= 10 MHz and
lg_settle <= 1 us at tt (the P1dB, shift and settling at the other corners are printed, not
judged). The low-gain P1dB rises only 4.9 dB over high gain's at tt: M1 and the cascodes'
headroom compress ahead of the steering (the plan's "Low-gain mode"), so a signal above about
-18 dBm needs the receiver's later gain steps too. The low-gain peak sits higher by 5.6-12.2 MHz
over the corners: read as the capacitance that XM2B adds to the tank while it is on (about
7 fF for the 7.2 MHz at code 7, near 2.44 GHz, of the schematic at tt; off, it keeps only its
overlap and junction), not separated by a run. Supply power is the same in both modes (the same 25 um
of cascode carries M1's current).

Settling (lgsettle, extracted, tt: `signoff sim signoff/lna.toml p1dblg lgsettle --corner tt
--samples 0 -j 2`, 2026-12-23, this layout; lowgain toggled high and back under a -40 dBm tone):
the output tone is within 1 dB of its final level 52.9 ns after lowgain rises and 79.1 ns after
it falls (row lg_settle: the larger, 79.1 ns, limit 1 us); the transient's own step is 17.53 dB. At each toggle the rising switched gate draws its 1 pF
bypass's charge from vcas (a dip of about 0.16 V) which lna_bias's 20 uA refills with a time
constant of about 100 ns (benches' schematic run, docs/notes/lgsettle-first-run.md). The falling
group switches off in a few ns while the rising one slews, so M1's drain dips for about 50 ns
(schematic, tt): break before make, which the 1 dB window contains.

Transmit (tx high) with lowgain high: the receive gain over the transmit gain is 85.08 / 82.21 /
86.06 / 87.80 / 81.47 dB at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low (iso, char run),
the same as with lowgain low: both switched groups are off in transmit.

The compression plot above ("Compression and IIP3") shows both modes.

## Transmit mode

Extracted, char run (iso bench, best code, 2.44 GHz):

| corner | receive gain dB | transmit-mode gain dB | isolation dB | antenna impedance in transmit, ohm |
|---|---|---|---|---|
| tt | 16.52 | -69.42 | 85.95 | 16.5 + j148.8 |
| ss_hot | 14.66 | -68.54 | 83.20 | 20.9 + j152.3 |
| ss_cold | 17.68 | -69.15 | 86.83 | 17.0 + j152.7 |
| ff_cold | 18.23 | -70.39 | 88.61 | 13.0 + j144.4 |
| ss_hot_cap_low | 13.87 | -68.61 | 82.48 | 20.8 + j143.6 |

The isolation row asks 30 dB. In transmit mode the TR switch's shunt nfet grounds M1's gate; at
+10 dBm from the transmitter (the plan's level) M1's gate swings 0.181 V peak at worst
(ss_hot_cap_low; plan 0.2 V) and no transistor sees more than 1.973 V (ff_cold): txsig in
`signoff run signoff/lna_trsw.toml --release` (lna_trsw extracted, the core's schematic; the
project's rows tx_swing and tx_stress, five corners). The isolation itself comes mostly from
the cascode, which transmit mode turns off: with the shunt switch never driven it is still 87 dB
or more, while g then swings to about 5 V (docs/notes/trsw-fault-not-caught.md).

## Power, wake-up and receive after transmit

Extracted, release run (tran: from power-up, 3 us at 16 points a carrier period):

| corner | supply power mW | wake-up ns | transient gain dB (-40 dBm tone) | reference headroom V |
|---|---|---|---|---|
| tt | 29.46 | 807 | 16.18 | 0.62 |
| ss_hot | 24.41 | 707 | 14.27 | 0.39 |
| ss_cold | 24.66 | 1182 | 17.29 | 0.41 |
| ff_cold | 34.62 | 692 | 17.92 | 0.86 |
| ss_hot_cap_low | 26.48 | 337 | 13.57 | 0.44 |

Supply power is a row at tt only (at most 32 mW). The wake-up is the time from the supply's
ramp until a -40 dBm tone's output stays within 0.05 dB of its final level (M1's gate RC sets
it). Receive after transmit (rxtx run, extracted, tt): after tx falls, the output is within
1 dB of its settled level after 210 ns and within 0.05 dB after 350 ns
(docs/notes/rxtx-recovery.md). Both are set by M1's gate recharging through its 110 kohm feed
against XCS (1.8 pF since the switch is drawn; 2.9 pF before, when the wake-up took 1267-1927 ns).

## Crossings

Run once outside CI (`make crossings`, 2026-12-23): the whole LNA's ac and noise with both
cells extracted, and each block's bench (schematic), at the two crossings of the specification's
ranges that no corner covers.

| crossing | NF dB | gain dB | S11 dB | tune_center MHz | peaks GHz | top step MHz |
|---|---|---|---|---|---|---|
| ff, 1.62 V, 85 C, res and cap low | 3.24 | 14.31 | -19.56 | 0.5 | 2.441 .. 2.666 | 37.4 |
| ff, 1.98 V, -40 C, res and cap high | 1.74 | 18.82 | -15.76 | 7.6 | 2.196 .. 2.448 | 42.4 |

Every row holds at both (the step and span are rows at tt only).

## Coil temperature coefficient

The specification holds each coil's Q at every temperature, and so does every row. A one-off
sensitivity run outside CI (`make coil-tempco`, 2026-12-23, both cells extracted;
docs/notes/coil-tempco-sensitivity.md) gave each coil's series resistor the metal's +0.39 %/K
about 27 C (Ld's Q 8.2 and Lg's and Ls's 24.5 at 85 C; 13.5 and 40.6 at -40 C). Best code at
2.44 GHz, Q held -> with the tempco:

| corner | gain dB | NF dB | S11 dB | tune_center MHz | main (tran) dB |
|---|---|---|---|---|---|
| tt | 16.52 -> 16.52 | 2.50 -> 2.50 | -17.3 -> -17.3 | 1.67 -> 1.67 | not run |
| ss_hot | 14.66 -> 13.18 | 3.43 -> 3.86 | -14.4 -> -15.0 | 5.49 -> 10.07 | 14.27 -> 12.81 |
| ss_hot_cap_low | 13.87 -> 12.37 | 3.54 -> 3.99 | -17.7 -> -18.7 | 4.21 -> 0.57 | 13.57 -> 12.08 |
| ss_cold | 17.68 -> 19.67 | 1.89 -> 1.62 | -15.5 -> -14.8 | 4.83 -> 0.55 | not run |
| ff_cold | 18.23 -> 20.11 | 1.74 -> 1.51 | -21.3 -> -19.7 | 1.66 -> 4.57 | not run |

Every row would still hold; the thinnest are the transient gain (12.08 dB, 0.08 dB over its
12 dB) and the ac gain (12.37 dB, 0.37 dB over) at ss_hot_cap_low. The loss moves only between
the antenna and the tank. A user whose coils' Q falls with temperature should keep this margin
in mind (design review C6: a bias that holds gm against temperature would restore it).

## Layout

lna_core is 419 x 256 um (107,344 um2, signoff's lna_core.area_um2), with 7.56 pF of extracted
wiring capacitance (the capacitors of signoff's extracted netlist summed, tt, 2026-12-23); lna_trsw is 57.7 x 31.7 um (1,829 um2). `signoff run signoff/lna_core.toml`
and `signoff run signoff/lna_trsw.toml` find each DRC clean (KLayout's and Magic's decks),
LVS-matched and its LEF sound, and `make antenna` finds no gate over the kit's antenna ratio in
either (2026-12-23; "Views for integration" above). The coils are outside both; lna_trsw sits
over the core's g edge (layout/lna_pair.py, an assembly view).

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
  it). tune: the code, as the pins. tx: transmit mode (gain down by iso_db). lowgain: the gain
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
  extracted netlists at every code. The largest |model - transistors| over the codes is 0.15 /
  0.03 / 0.03 / 0.43 / 0.52 dB at tt / ss_hot / ss_cold / ff_cold / ss_hot_cap_low (release
  run; limit 1.0 dB); the worst is code 0 at ss_hot_cap_low, whose peak sits 220 MHz above
  2.44 GHz, where the real curve is least like one pole.
- Its own bench: `make model-tb` (model/lna_model_tb.sv under Verilator) checks each committed
  set: tone gain at each code's f0 against g0 and at 2.44 GHz against the bandpass equivalent,
  1 dB compression at p1db_dbm, IIP3 from a two-tone run against 10 log10(10 a1 / a3), NF from
  the output noise with two seeds, the transmit-mode drop, and the soft limit above P1dB; it
  exits non-zero on a miss (shown once with a parameter 1 dB off: docs/notes/model-tb-1db-patch.md).
- Its parameters: `make model-params` runs the char benches with both cells extracted at the
  five corners, in both modes, and fits them (tools/model_params.py); each set's header names its run and fit
  quality. A change to the circuit that moves a gain by more than 1 dB fails model_agreement
  until the sets are made again and committed (design review P3).
