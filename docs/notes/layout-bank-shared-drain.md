# layout: one bank unit a row gave each unit its own drain node, which LVS refuses

- Failed: lna_bank drawn as rows of one unit (MIM, 80 um switch, hold resistor), each row's
  d_k on its own met3 bottom plate: `signoff run build/scratch/bank.toml --only drc,lvs` gave
  "cap_mim_m3_1: 7 in the layout, 3 in the schematic (parallel ones as one)", likewise for the
  switches and hold resistors.
- Cause: spice/lna_bank.spice has one d1 and one d2 node a bit; split into equal units the
  circuit is the same (no current flows between equal units), but the netlists differ.
- Fix: the units of a bit are joined by a 0.35 um met2 link between their d_k pads on the
  hold-resistor heads, away from the MIMs (a met3 link between bottom plates would sit inside
  capm.2b's 1.2 um and Magic's 1.34 um capm.11 keep-outs). LVS matched; in the extraction the
  link couples about 0.5 fF to the hold resistor's joint that it passes over.
