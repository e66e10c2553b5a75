# layout: extracted loads on the outputs and the tank are well over the schematic's estimates

Extraction of the whole core (`signoff run build/scratch/core.toml --only pex`, then
`signoff extract build/scratch/core.toml lna_core`; Magic, capacitance only; summed by net from
build/extracted/lna_core.spice). No bench has run on this netlist yet.

- outp, outn: 148 fF each of wiring (to vss 66, vdd 32, outp-outn 29, vsf 15-19 fF) against the
  20 fF `* wire:` estimate. Cause: the sinks' drains are gathered by two met2 bands a row over
  four 40 um rows, next to each other and over the source strips and gate bars, and by two
  45 um risers side by side; the followers' row adds two more bands. Not mended: fewer, taller
  rows (or the outputs on met3 over the bands' ends) would shorten them; at 2.44 GHz 148 fF is
  440 ohm against a 30 ohm half load, so the loss is small, but the output balance and the
  follower's bandwidth need the ac and tran rows on this netlist.
- tank: 150 fF of wiring (to vss 71, to g1 37, to the bank's drains 3.7 / 6.4 / 13 fF) against
  the 40 fF estimate. Parts: the met3 plates that now sit on the tank (the bank's bottom-plate
  column, XCT's bottom plate) to the substrate, the met5 routes (bank to cascode 37 um, bank to
  XCC1 65 um), and XCC1's plate edges to its g1 plate (37 fF, in series with XCC1's 0.8 pF).
  The tuning holds only while the tank's capacitance is right to about 9 fF
  (tank-tuning-margin.md): XCT needs its re-trim on the extracted netlist.
- Near the estimates: g 30 fF (to vss 13, s 9, d1 7.5) against 10; s 45 fF (32 of it to d1,
  layout-cascode-coupling.md); bank drains 22 / 44 / 87 fF for bits 0 / 1 / 2 (about 15 fF a
  unit to vss, layout-bank-drain-coupling.md); s2d drains d1, d2 51 and 50 fF.
