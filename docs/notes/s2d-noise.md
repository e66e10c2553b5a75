# lna_s2d: input noise above its budget (open)

- Failed: 4.90 nV/rtHz at the tank at tt (budget about 4; 5.8 at ss_hot, 4.1 at ss_cold), from .noise
  with the 60 ohm load noiseless. So the s2d's F-1 is about 0.30 at tt, not 0.20.
- Cause: nothing dominates. Output-noise shares at tt: loads XRL 32%, degeneration XRS 20%, sinks
  XMS 19%, pair 16%, followers 13%. At 3.5 mA, -4 dB and +/-0.45 V of linear range the pair's
  noise resistance cannot go much below ~1.5 kohm. Cutting Rs from 135 to 95 ohm took 5.4 to 4.9 nV.
- Not fixed: the next steps are more tank gain ahead of the stage, or more pair current, or sinks
  with a lower gm (a higher vsf). Those are the lead's budget calls.
