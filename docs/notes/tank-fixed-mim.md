# lna_core: the blocks left the tank 0.75 pF short, filled for now by a fixed MIM (open)

- Failed: the first whole-LNA ac run (signoff sim ... ac --corner tt, schematic) found no tank
  resonance inside 1.8-3.4 GHz. The tank held 257 fF at code 0 and 467 fF at code 7 (bank
  139-350 fF, s2d input 92 fF, cascode 5 fF, wire 40 fF), where Ld = 3.7 nH needs about 1.05 pF.
- Cause: the plan's tank (1.1-1.3 pF, MIM <= 65%) counted on transistor capacitance at the tank,
  but the cascodes are narrow on purpose (input-steering-noise.md: wide steering cascodes cost
  3 dB of NF), and the s2d's coupling cap and degeneration hide most of its gate capacitance.
- Fix for this first cut: a fixed 0.76 pF MIM (XCT, 19.39 um square) from the tank to vss; the
  peaks then span 2.322-2.548 GHz at tt with a 36.2 MHz top step (signoff run, tt, schematic).
- Still open (design review R1): MIM is now 87-89% of the tank's capacitance at tt, so the cap
  corners move every peak by about 5% (code 0: -4.9% at ss_hot, +5.3% at ff_cold), as much as
  half the tuning span. tune_center holds at every corner (18.2 MHz worst, at ff_cold, limit
  20) only because the range was centred between the corners' shifts; a first trim missed it
  at ff_cold by 0.23 MHz. The specification allows only MIM capacitors, so the non-MIM share has
  to come from working transistors at the tank (a wider tank cascode with its partition noise
  handled, or a larger s2d input), or the span must grow within the 40 MHz step.
- Since: the fixed MIM is 19.18 um (0.75 pF) with a wider bank, and tune_center holds by about
  10 MHz at every corner; the MIM share stays open (tank-tuning-margin.md, tank-mim-share.md).
