# The compression budget: which stage compresses first (design review D1, plan step 6)

- Run: `make compress`, which is `signoff sim signoff/lna.toml compress --schematic --corner C
  --samples 0 --out build/signoff/cmp-C` for C = tt and ss_hot (2026-12-23, this branch,
  h18-compress). Netlist: schematic (lna_core and lna_trsw from their spice files). No mismatch
  draw. The extracted netlist was not run. The other three corners were not run either.
- Bench: benches/blocks/lna_compress.sp. It uses p1db's stepped 2.44 GHz tone at the best code
  (1 dB steps of 10 ns, each reached by a 1 ns ramp) and carries it on from -40 to -5 dBm
  (36 steps). It writes four signals: the incident wave (the deck's EMF / 2), the tank
  (v(xlna.tank), read against ground), the s2d pair's drains' difference (d2 - d1) and
  outp - outn. benches/post.py compress reads each signal's 2.44 GHz amplitude over the last
  5 ns of each step (p1db's reader, `p1db_steps`). It then works out each stage's own gain and
  its compression against the mean of the first three steps (lnameas.stage_compression).
  Stages: 1 = in (incident to tank: M1, the cascodes, the tank), 2 = pair (tank to drains),
  3 = out (drains to outp - outn: the 4.5 mA followers into 60 ohm and 2 x 100 fF). The three
  stages' compressions add up to the whole LNA's. Tests: tests/test_compress.py.

| figure (schematic) | tt | ss_hot |
|---|---|---|
| small-signal gain in / pair / out / LNA (dB) | 26.95 / -4.34 / -5.53 / 17.07 | 25.55 / -4.29 / -6.22 / 15.05 |
| LNA input P1dB, ip1db_dbm | -24.248 | -24.413 |
| compression at that P1dB: in / pair / out (dB) | 0.265 / 0.636 / 0.099 | 0.573 / 0.343 / 0.085 |
| own 1 dB point: in (dBm) | -19.89 | -21.99 |
| own 1 dB point: pair (dBm) | -22.73 | -20.15 |
| own 1 dB point: out (dBm) | not reached: 0.239 dB at -5 dBm | not reached: 0.290 dB at -5 dBm |
| compresses first (cmp_first_stage) | 2, the pair, at -22.73 dBm | 1, the input stage, at -21.99 dBm |
| out_stage_margin_min_db (lower bound) | 19.25 | 19.41 |
| out_stage_beyond_first_min_db (lower bound) | 17.73 | 16.99 |

- No single stage is at 1 dB at the LNA's P1dB. The LNA's P1dB is the sum of the stages'
  compressions. The stage that compresses first reaches its own 1 dB 1.5 dB above the LNA's
  P1dB at tt and 2.4 dB above it at ss_hot.
- D1 holds at tt. There the pair takes 0.64 of the 1 dB at the LNA's P1dB, and its own 1 dB
  point comes 2.8 dB before the input stage's. At ss_hot it does not hold: the input stage
  (antenna to tank) takes 0.57 of the 1 dB and compresses first, with the tank at 0.42 V peak
  at its own 1 dB point. The bench did not probe which of M1, the cascodes or the tank limits
  it. The pair follows 1.8 dB later there.
- What each stage costs the P1dB, an estimate from the same runs: leave one stage's measured
  compression out of the sum and find where the other two reach 1 dB. This assumes the stages
  do not change one another's compression.
  - A pair that did not compress would put the P1dB at -20.53 dBm at tt (+3.7 dB) and
    -22.56 dBm at ss_hot (+1.9 dB).
  - Followers that did not compress would put it at -23.89 dBm at tt (+0.36 dB) and
    -24.03 dBm at ss_hot (+0.38 dB).
  - The row (-25 dBm) and the plan's -23.6 dBm are set at tt.
- The output stage comes third at both corners, far behind the other two. The followers' own
  compression stays at 0.24 dB (tt) and 0.29 dB (ss_hot) at the top step. At that step the
  pair is fully steered: the drains carry 0.339 V and 0.341 V peak differential, and the
  output 0.175 V and 0.161 V. That output puts 2.9 mA and 2.7 mA peak through the 60 ohm, a
  figure worked out from the measured output, 65% and 60% of a follower's 4.5 mA.
- So the followers' own 1 dB point lies beyond anything the pair can drive them to. It is at
  least 19.2 dB (tt) and 19.4 dB (ss_hot) of input beyond the LNA's P1dB, and at least 17.7
  and 17.0 dB beyond the stage that compresses first.
  These are lower bounds set by the pair's swing, not by the followers: the bench cannot drive
  the followers harder than the pair does. Against the plan's line (at least 2 dB beyond the
  first), today's class-A followers hold by at least 17.7 dB (tt) and 17.0 dB (ss_hot)
  against 2 dB. That spare is what the rebuild can spend.
- What the rebuilt output stage must hold, worked out from the same runs: under 1 dB of its
  own compression up to 2 dB beyond the first stage's point.
  - tt: up to -20.73 dBm. There the drains carry 0.290 V peak differential and today's output
    0.151 V, 2.5 mA peak in the 60 ohm.
  - ss_hot: up to -19.99 dBm, with 0.269 V and 0.129 V (2.1 mA).
  - At the LNA's P1dB the load takes 2.0 mA peak (tt) and 1.6 mA (ss_hot).
  The bench probes only the tank, d1, d2, outp and outn, so it runs unchanged on the rebuilt
  stage.
- Found on the way: ngspice's raw time points sit 0.28 of a step off the 25.6148 ps grid that
  `linearize` writes. Seen in a scratch copy of the tt run that wrote the raw v(emf) too.
  - Effect: linear interpolation of a 16-points-a-period tone scales it by
    |0.72 + 0.28 exp(-j 2 pi / 16)| = 0.98453. The incident wave reads 0.98454 of its
    nominal level up to -19 dBm, and 0.988 to 0.996 above, where the steps get shorter.
  - Every vector on the grid is scaled alike, so this bench takes each stage's gain against
    the measured incident wave, and the factor cancels. post.py compress fails if the
    incident reads more than 0.3 dB from a step's nominal level: a deck whose steps differ
    from post.py's.
  - The p1db bench reads its gain against the nominal level. Its gain_ss_db therefore reads
    0.135 dB low: 16.938 dB on the schematic at tt (`signoff sim signoff/lna.toml p1db
    --schematic --corner tt --samples 0`, run here), against this bench's 17.073.
  - Its P1dB is not moved: the factor is the same at every step up to -19 dBm, and this bench
    reads the same -24.248 dBm.

## Datasheet paragraph

Compression budget (bench compress, `make compress`: the whole LNA on the schematic, tt and
ss_hot, p1db's stepped 2.44 GHz tone carried on to -5 dBm, best code). At the input P1dB
(-24.25 dBm at tt, -24.41 dBm at ss_hot) no single stage is compressed by 1 dB. The LNA's 1 dB
is shared: 0.27 / 0.64 / 0.10 dB at tt and 0.57 / 0.34 / 0.09 dB at ss_hot, in the input stage
(antenna to tank), the single-to-differential pair (tank to its drains) and the output
followers (drains to outp - outn). The stage that compresses first is the pair at tt (its own
1 dB point at -22.73 dBm) and the input stage at ss_hot (-21.99 dBm). The output followers
compress by no more than 0.24 dB (tt) and 0.29 dB (ss_hot) up to -5 dBm, where the pair is
fully steered. Their own 1 dB point therefore lies at least 19 dB of input beyond the P1dB (a
lower bound that the pair's swing sets).

## With the push-pull output stage (issue 18, after the rebuild)

Same command (`make compress`, schematic, tt and ss_hot, 2026-12-23) on the tree with the
push-pull followers (docs/notes/s2d-output-stage-choice.md) and the re-trimmed tank:

| figure (schematic) | tt | ss_hot |
|---|---|---|
| small-signal gain in / pair / out / LNA (dB) | 26.97 / -4.80 / -4.73 / 17.45 | 25.62 / -4.90 / -5.68 / 15.04 |
| LNA input P1dB, ip1db_dbm | -23.835 | -24.025 |
| compression at that P1dB: in / pair / out (dB) | 0.288 / 0.730 / -0.018 | 0.614 / 0.380 / 0.007 |
| own 1 dB point: in / pair (dBm) | -19.75 / -22.78 | -21.91 / -20.20 |
| own 1 dB point: out | not reached: 0.038 dB at -5 dBm | not reached: 0.051 dB at -5 dBm |
| compresses first | 2, the pair, at -22.78 dBm | 1, the input stage, at -21.91 dBm |
| out_stage_beyond_first_min_db (lower bound; plan: >= 2 dB) | 17.78 | 16.91 |

The output stage no longer takes a share of the 1 dB: at the P1dB it is within 0.02 dB of its
small-signal gain, and at the top step, with the pair fully steered, it has compressed 0.04-0.05
dB, where the class-A followers had 0.24-0.29 dB. The P1dB rose by 0.41 dB at tt and 0.39 dB at
ss_hot (schematic), about what the estimate above gave for followers that do not compress. Its
1 dB point is again beyond anything the pair can drive it to, so 17.8 dB (tt) and 16.9 dB
(ss_hot) beyond the first stage's are lower bounds. The stage that compresses first is the pair
at tt and the input stage at ss_hot, as before the rebuild.
