# layout: the bank switch's drain wiring coupled 20 fF a unit to vss

- Failed: the first clean lna_bank carried each unit's met3 bottom plate on over its switch
  (via2 down to every drain strip) and full-length met1 on every source and drain strip.
  `signoff extract build/scratch/bank.toml lna_bank` (Magic, C only): d0 to vss 20.3 fF, d0 to
  g0 2.9 fF, d0 to tank 3.0 fF for one unit, against the schematic's 2 fF wire estimate on d0.
- Cause: drain met1 strips 0.22 um from source met1 strips along all 40 fingers, and the met3
  plane over the source strips and gate bars. Scratch extractions of one 20-finger half
  (Magic): 8.2 fF drain to vss with full drain met1, 6.5 fF with drain met1 on the middle half,
  5.7 fF on the middle quarter.
- Fix: no met3 over the switch; each half's drains go by via1 to a 0.6 um met2 bus across the
  fingers' middle and by via2 to the bottom plate beside the MIM; drain met1 covers the middle
  half of each finger (li1 spreads the rest: about 0.3 ohm a unit against Ron ~10 ohm). Now
  d0 to vss 15.0 fF, to g0 2.1 fF, to tank 2.9 fF a unit (the tank share is MIM fringe: 2.5 fF
  on a lone unit MIM).
- Still open: benches/blocks/lna_bank_tb.sp at tt with build/extracted/lna_bank.spice in place
  of the schematic (plain ngspice, one run each, tt, 27 C, 1.8 V): bank C 199-412 fF extracted
  against 153-384 fF schematic, steps 29.9-31.0 fF against 32.6-34.3 fF, on/off 2.09-2.11
  against 2.46-2.53, least Q 97.7 against 57.2 (the extraction has no resistance). The span is
  8% smaller and code 0 sits 46 fF higher: the bank's sizes and the fixed tank MIM need a rerun
  of the ac rows on the drawn bank.
