# lna_s2d: outputs out of balance in the whole LNA (design review B5)

- Failed: the plan asks outp and outn within 1 dB and 5 degrees at 2.44 GHz; the LNA gave
  -1.58 dB / -5.8 deg at tt, -2.43 / -15.4 at ss_hot, -1.45 / -10.2 at ss_cold, -1.87 / -4.2 at
  ff_cold, -3.00 / -10.5 at ss_hot_cap_low (ac, best code, schematic), where the first block
  bench, driven from an ideal source, gave -0.12 dB / 0.7 deg at tt.
- Cause 1, the supply: the tank's RF current returns through Ld and lna_core's 50 pF decap, so
  the on-chip vdd carries ~2% of the tank's voltage (0.020 at tt, in the ac run's files). RL tied
  the drains to vdd, so both drains carried it as a common mode, which the followers pass at
  0 dB while the difference loses 6 dB: at tt the output's common mode was 0.78 of vdd's ripple
  and 0.10 of the difference. The ideal-source block bench had no ripple, so the neutraliser
  had been tuned where the fault did not exist.
- Cause 2, the tail: its admittance at t moves over the corners (0.41-0.66 mS and 55-80 fF,
  scratch ac of XMTC over XMT at each corner's t, signoff sim --schematic), most at ss_hot where
  XMTC had 0.02 V of headroom (R5), and a 1 pF bypass on XMTC's gate (65 ohm) let the gate move,
  adding ~0.2 mS. A MIM and res_high_po neutraliser cannot follow a transistor's spread.
- Diagnosis runs (scratch copies, not kept): with an ideal tail current source and RL on a clean
  supply, the balance was within 0.25 dB and -1 to +3 deg at every corner; the clean supply alone
  took tt from -1.58 to -0.49 dB.
- Fix: RL on its own supply vl, 34 ohm from vdd with 21.8 pF to vss (ripple down 11x at tt);
  the tail's headroom at 1.62 V (vcm at vdd, bias-tail-headroom.md); XCTC 1 -> 3.6 pF; the
  neutraliser resized on the LNA's ac at all five corners (53 fF + 0.46 kohm, mostly C: a larger
  R moved ss_hot and ff_cold apart). LNA ac, schematic (`signoff sim signoff/lna.toml ac --corner
  C --samples 0`): tt -0.19 dB / +3.0 deg, ss_hot -0.50 / -3.8, ss_cold -0.19 / -2.0, ff_cold
  -0.47 / +4.2, ss_hot_cap_low -0.75 / -0.7. blk_lna_s2d gives the same within 0.03 dB, 0.3 deg.
- Left: the phase spreads with the process (ss -3.8, ff +4.2 deg); with an ideal tail and clean
  supply it still spread from -1 to +3 deg, so the pair's own asymmetry (one gate driven) sets it.
  4.2 deg against 5 is the thinnest margin. Tried, not kept: a wider tail (larger admittance,
  worse), more filter R (51 ohm: no better at the worst corner, and the followers' sinks kept
  only 0.12 V at ss_hot), less (20 ohm with 36 pF: 0.1 dB less compression, 1.7x the MIM).
- Costs: P1dB -21.4 -> -23.0 dBm at tt (p1db; limit -25), the pair's gates at vdd and its drains
  0.12 V lower leave it less headroom (compression at 0.45 V on the tank 0.72 dB, blk_lna_s2d);
  ~24 pF more MIM (XCF 21.8 pF, XCTC +2.6 pF), about 12,000 um2; output DC level 0.12 V lower.
