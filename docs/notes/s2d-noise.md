# lna_s2d: input noise above its budget (open)

- Failed: 4.90 nV/rtHz at the tank at tt (budget about 4; 5.8 at ss_hot, 4.1 at ss_cold), from
  .noise in the first block bench with the 60 ohm load noiseless. So the s2d's F-1 was about 0.30
  at tt in the block, not 0.20.
- Cause: nothing dominates. Output-noise shares at tt: loads XRL 32%, degeneration XRS 20%, sinks
  XMS 19%, pair 16%, followers 13%. At 3.5 mA, -4 dB and +/-0.45 V of linear range the pair's
  noise resistance cannot go much below ~1.5 kohm. Cutting Rs from 135 to 95 ohm took 5.4 to 4.9 nV.
- Now (B1 and B5 changes): blk_lna_s2d gives 5.12 nV/rtHz at tt referred to the tank (5.86
  ss_hot, 4.25 ss_cold, 3.94 ff_cold, 5.76 ss_hot_cap_low); in the LNA's noise bench the s2d's
  share of F-1 is 0.216 at tt (was 0.225, plan 0.20) and the followers' 0.086 (was 0.090); NF
  2.59 dB at tt (noise, schematic). The loads' filter resistor adds nothing: its noise is common
  mode.
- Not fixed: the next steps are more tank gain ahead of the stage, or more pair current, or sinks
  with a lower gm (a higher vsf). Those are the lead's budget calls.
