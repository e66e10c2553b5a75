# bloom-tank 2.4 GHz tunable receive LNA (SKY130)

Transistor-level IP: the receive front end of a 2.4 GHz wireless microcontroller, on SKY130's
1.8 V devices. It shares the antenna pin with the transmitter through a TR switch, amplifies with
an inductively degenerated cascode whose load tank is tuned by a 3-bit binary-weighted switched
MIM bank, and drives a passive image-reject mixer's 60 ohm port differentially through a
single-to-differential stage and source followers. The specification asks a noise figure of
5.0 dB or better, after extraction, at every corner.

This is the first cut: every block is a hand-written SPICE subcircuit at transistor level, every
row of the specification but the model's has its bench, and all figures below are from the
schematic with estimated wire loads. The core is not drawn yet, the model is not written yet,
and nothing is signed off (see "Sign-off" and `signoff/pending`).

## Block diagram

```
            lna_trsw (outside the core)            lna_core (to be drawn)
 ant ──┤XCS├── lg ─[Lg 11.3 nH]─┬─ g ──► lna_cascode ─► tank ─┬──► lna_s2d ──► outp
                                │       M1 200 um lvt  │      │    pair, followers ──► outn
  tx ──► inverters ──► shunt ───┘       cascode +      │      ├── lna_bank ◄── tune2..0
                       nfet             steering       │      │   1/2/4 x 55 fF MIM, switched
                                        s ─[Ls 0.6 nH]─ vss   └─[Ld 3.7 nH]─ vdd ─┤50 pF + snubber├─ vss
 iref (50 uA in) ──► lna_bias ──► vg, vcas (to vss in tx), vcm, vtail, vtailc, vsf
```

| file | cell | what it is |
|---|---|---|
| spice/lna_bias.spice | lna_bias | low-voltage cascode mirrors from the 50 uA reference: M1's replica (vg), the cascode gate (vcas, pulled to vss in transmit), the s2d's bias; every output bypassed |
| spice/lna_trsw.spice | lna_trsw | series MIM to Lg, shunt nfet_01v8 at M1's gate, on in transmit through CMOS inverters |
| spice/lna_cascode.spice | lna_cascode | M1 (nfet_01v8_lvt, 200 um) fed through 110 kohm, a cascode to the tank and a steering cascode to vdd (48% of the signal to the tank) |
| spice/lna_bank.spice | lna_bank | three binary bits of a 55 fF unit MIM, each with an nfet switch scaled with it, off drains held from the inverted bit, CMOS drivers |
| spice/lna_s2d.spice | lna_s2d | MIM-coupled degenerated pair (both gates from vcm through equal RC), cascoded tail, nfet followers |
| spice/lna_core.spice | lna_core | the four blocks above, a fixed tank MIM, 50 pF of decoupling at Ld's foot and an RC snubber |
| spice/lna.spice | lna | top level: core, switch, Lg, Ls, Ld |
| spice/coil.spice | coil | lumped coil: L in series with 2 pi 2.44 GHz L / Q (Lg, Ls Q = 30; Ld Q = 10) |

The IP has no clocked logic: the tune code and the transmit pin are static, and CMOS drivers
inside the blocks (lna_bank, lna_trsw, lna_bias) turn them into switch gate levels, so there is
no RTL and no digital flow.

## Results

All figures are from the schematic netlists with the `* wire:` load estimates, run by
`signoff run signoff/lna.toml` (which `make check` calls) on 2026-12-22, one column a corner:
tt (tt, 1.80 V, 27 C), ss_hot (ss, 1.62 V, 85 C, res and cap high), ss_cold (ss, 1.62 V, -40 C,
res and cap high), ff_cold (ff, 1.98 V, -40 C, res and cap low). Rows set at tt alone were run
at tt alone. The model row has no figure yet.

| row | limit | tt | ss_hot | ss_cold | ff_cold | bench |
|---|---|---|---|---|---|---|
| nf (dB) | <= 5.0 | 2.64 | 3.60 | 2.00 | 1.82 | noise |
| gain (dB) | >= 12 | 16.31 | 14.68 | 17.33 | 17.84 | ac |
| s11 (dB, 2.40-2.48 GHz) | <= -7 | -22.0 | -22.1 | -22.6 | -18.7 | ac |
| tune_center (MHz) | <= 20 | 3.3 | 17.4 | 16.6 | 18.2 | ac |
| tune_low (GHz) | <= 2.34 | 2.3223 | | | | ac |
| tune_high (GHz) | >= 2.54 | 2.5478 | | | | ac |
| tune_step (MHz) | <= 40 | 36.2 | | | | ac |
| isolation (dB) | >= 30 | 93.1 | 91.0 | 97.2 | 96.0 | iso |
| p1db (dBm) | >= -25 | -21.4 | | | | p1db |
| power (mW) | <= 32 | 28.4 | | | | tran |
| main_tt, main (dB) | >= 12 | 16.02 | 14.16 | 16.83 | 17.70 | tran |
| stability (mu) | >= 1.0 | 4.30 | 5.45 | 3.84 | 2.76 | stab |
| gain_mismatch (dB, 20 samples at tt) | >= 12 | 15.88 least, 16.60 greatest | | | | ac |
| step_mismatch (MHz, 20 samples at tt) | <= 40 | 36.30 greatest | | | | ac |
| model_agreement (dB) | <= 1.0 | not built | | | | model |
| nf_tt, stretch (dB) | <= 3.5 | 2.64 | | | | noise |
| iip3, stretch (dBm) | >= -15 | not built | | | | model |

Other figures of the same run, for the design review (docs/design-review.md):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| gain peaks, code 0 .. 7 (GHz) | 2.548 .. 2.322 | 2.423 .. 2.198 | 2.423 .. 2.197 | 2.684 .. 2.458 |
| best code | 3 | 0 | 0 | 7 |
| incident to tank / tank to output (dB) | 25.96 / -9.65 | 24.96 / -10.27 | 26.49 / -9.15 | 26.57 / -8.73 |
| bank Q, least over the codes | 57.2 | 52.8 | 52.4 | 59.9 |
| output imbalance (dB / deg) | -1.58 / -5.8 | -2.43 / -15.4 | -1.45 / -10.2 | -1.87 / -4.2 |
| vdd ripple at -25 dBm (mV) | 7.2 | 5.8 | 6.9 | 8.4 |
| antenna impedance in transmit (ohm) | 14.8 + j159 | 18.2 + j161 | 14.8 + j162 | 11.7 + j156 |
| settle time from power-up (ns) | 1667 | 1737 | 2042 | 1322 |
| reference headroom (V) | 0.62 | 0.39 | 0.41 | 0.86 |
| s2d tail / tail cascode / sink Vds - Vdsat (V) | 0.13 / 0.21 / 0.54 | 0.09 / 0.02 / 0.30 | 0.15 / 0.08 / 0.33 | 0.18 / 0.35 / 0.83 |
| supply power (mW) | 28.4 | 24.3 | 24.7 | 32.4 |

Transmit mode under +10 dBm from the transmitter (`signoff sim signoff/lna.toml txsig --corner
C`, schematic; no locked row uses txsig, so `signoff run` does not run it): the gate's peak is
0.098 V at tt and 0.062 V at ff_cold; the largest voltage across a transistor on the signal path
is 1.857 V at tt and 2.016 V at ff_cold (the shunt switch's gate, at the 1.98 V supply, against
its swinging drain), over the plan's 1.98 V.

`make` prints the whole table of every bench's figures at tt (per code too), and
`python3 tools/results.py build/signoff/lna` the same for every corner after `make check`.

## On a fresh machine

    make          # the main job: every bench at tt (schematic), then the table of their figures
    make check    # the measurement tests, then `signoff run` on every configuration in signoff/

Both need ngspice 45, python3, make, the SKY130 kit under `PDK_ROOT` (default /opt/pdk) and the
`signoff` command, which the project needs and does not ship: it is the sign-off tool of these
machines (`signoff help`). `make blocks` runs each block's own short bench under
benches/blocks/. CI (`.ci/run`) installs what it uses, prints `signoff/pending`, and runs
`make check`.

## Sign-off

`signoff run signoff/lna.toml` judges every row of the specification; its last line is the
verdict, and only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed
stands in `signoff/pending` with its reason; that is the state now (the model's row), and the
pending list also names the parts not built yet: the layout of lna_core, the model, the planted
faults and the crossings run. The locked limits are `signoff/lna.limits.toml`, an equal copy of
the project's lock, never edited.

## Benches and measurements

Plain ngspice decks under benches/, each with the plan's fixture (`benches/fixture.inc`: 50 ohm
antenna source, supply through 1 nH and 0.5 ohm, 50 uA reference, tune and tx pins through
1 kohm, 60 ohm and 2 x 100 fF load). Each finds the best code itself (`benches/bestcode.inc`),
stepping the codes with `alter` on the pin sources and no reset, so all codes share one mismatch
draw. `benches/post.py` reads what a deck wrote and prints the figures; its measurements
(`benches/lnameas.py`) are tested by `tests/test_meas.py` on known answers: a matched 3 dB pad
for the noise method, parallel RLC tanks in rising and falling order for the peak and step
finder, a tank outside the sweep, two-ports with a -10 mS input for the stability method, and
missing or garbled files, which must fail.

Design failures met on the way are in docs/notes/, the design review's findings with the runs
that answer them in docs/design-review.md and doc/design_review.rst.
