# The output stage rebuilt: two ways compared, push-pull followers chosen

What failed: the class-A followers (4.5 mA each, 9 of the LNA's 16.4 mA) put the LNA at
29.49 mW at tt, against the project's own power_mcu row of 20 mW (issue 18). Their bias was sized
by the plan's old line "follower signal current <= 55% of its bias", but the pair compresses first
(design review D1), and a class-A sink cannot be cut to a third without cutting off under the
2.2 mA peak that the mixer's 30 ohm half load draws at the P1dB.

Two ways were built as variants of spice/lna_s2d.spice and run on the schematic (the pair, its
tail and loads unchanged in both):

- **A, push-pull followers.** Each follower's sink (nfet_01v8_lvt, L 0.3, the tail's 3 um
  finger: a mirror of vsf) gets its gate from the other side's follower gate (the antiphase
  drain) through a 1 pF MIM, DC from vsf through 19.5 kohm. The sink pulls harder as its
  follower's load current reverses, so the two devices share the load current. Followers 16 x
  5 um nfet_01v8 (80 um), sinks 41 x 3 um (123 um, 1.56 mA).
- **B, complementary followers.** The nfet follower as in A, and a pfet_01v8_lvt follower (L 0.35,
  the kit's least for the lvt pfet; 60 x 5 um, body on its source) from the output to vss, its
  gate MIM-coupled (1.8 pF) from its own side's drain, its DC from a replica stack (one follower
  finger, one pfet finger as a diode, a 3-finger sink from vsf) so that its current is mirrored.
  The DC-coupled form (both gates from the drains, split by a resistor in the load) does not fit:
  the pfet's gate would sit Vgs_n + |Vgs_p| (about 1.2-1.4 V at ss, -40 C) under the pair's
  drains, which sit about 1.36 V above vss at 1.62 V, leaving the pair in triode.

Runs: `signoff sim signoff/lna.toml ac noise p1db tran stab --schematic --corner tt,ss_hot
--samples 0 -j 2` on each tree (2026-12-23; the baseline is main at 7112315, the tree of
issue 14), and `signoff sim benches/blocks/blocks.toml blk_lna_s2d --corner C` for the block's
own figures. Schematic netlists: the tank sits about 5% high there (no wiring capacitance), as
in every schematic run of this core.

| figure (schematic) | baseline tt | A tt | B tt | baseline ss_hot | A ss_hot | B ss_hot |
|---|---|---|---|---|---|---|
| supply power, tran pdc_mw (mW) | 29.49 | 18.68 | 20.33 | 24.95 | 16.06 | 13.77 |
| gain at 2.44 GHz, ac gain_db (dB) | 17.26 | 17.57 | 15.48 | 15.40 | 15.30 | 10.27 |
| input P1dB, p1db ip1db_dbm (dBm) | -24.25 | -23.80 | -24.14 | -24.41 | -23.99 | -24.19 |
| NF, noise nf_db (dB) | 2.483 | 2.445 | 2.442 | 3.354 | 3.301 | 3.404 |
| output balance, ac (dB / deg) | +0.11 / +2.98 | -0.11 / +0.51 | -0.01 / +3.56 | +0.17 / -0.41 | -0.07 / -0.23 | -0.13 / -0.74 |
| stab mu_min, 0.1-20 GHz | 2.909 | 2.694 | 2.970 | 2.512 | 2.295 | 2.059 |

The block bench (tank driven by a current, tank to outp - outn; follower or sink current):

| corner | baseline | A | B |
|---|---|---|---|
| tt | -9.83 dB, 4.57 mA | -9.48 dB, 1.56 mA | -11.54 dB, 1.99 mA |
| ss_hot | -10.47 dB, 4.19 mA | -10.53 dB, 1.44 mA | -15.53 dB, 0.71 mA |
| ss_cold | -9.19 dB, 4.24 mA | -8.61 dB, 1.45 mA | (60 x 5 um not run; 40 x 5 um: -23.8 dB, 0.06 mA) |

B fails by headroom, as the plan warned: its replica's sink sits Vgs_n + |Vgs_p| under the
drains and has 49 mV over Vdsat at tt, 19 mV at ss_hot and none at ss_cold, where the stage's
current collapses (0.06 mA); its pfet, at the lvt pfet's least length, gives little gm for its
gate capacitance, so at tt it gains 2 dB less than A for more current. A holds its mirrored
current within -8% / +6% over the five corners (1.44-1.66 mA, block bench), keeps its sinks
0.27 V or more over Vdsat, gains 0.3 dB more than the class-A followers at tt at a third of their
current, compresses 0.45 dB later (the followers' own compression, which the class-A stage added
to the pair's, is gone), and balances better. A was built (spice/lna_s2d.spice).

Sizes of A, each from a block-bench sweep at tt (schematic): the coupling MIM at 0.5 / 1.0 /
1.8 pF gives -10.03 / -9.48 / -9.19 dB, and the drains' load grows with it (the pair's own gain
-4.64 / -4.75 / -4.82 dB); 1 pF was kept for its area. Followers of 50 / 80 / 120 um give -10.43 /
-10.03 / -9.81 dB with the 0.5 pF MIM; 80 um was kept.
