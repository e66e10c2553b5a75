# layout: via4 stacked on a MIM's via3 array left the bank's top plates unconnected

- Failed: the first drawn lna_bank (via3 array over each unit's capm, 3 x 3 via4 over the same
  top plate to the met5 tank strap), `signoff run build/scratch/bank.toml --only drc,lvs`
  (scratch configuration, kind analog, schematic = spice/lna_bank.spice without its Cw_ lines):
  DRC clean, LVS "port tank lacks 3 cap_mim_m3_1 top plate"; Magic's netlist gave each unit's
  top plate a node of its own (c1_...), not the tank.
- Cause: in Magic the MIM contact (mimcc, via3 on capm) and via4 both sit on the met4 plane, and
  a via4 placed over the mimcc area replaces it; Magic's `what` at a unit's centre showed
  metal3, mimcap and via4, no mimcc. KLayout's deck has no such rule, so only LVS shows it.
- Fix: `mim()` puts one row of via4 across the middle of the top plate and the via3 array above
  and below it, 0.3 um clear of the via4 row (mimcc grows 0.06 um, via4's contact 0.19 um).
  LVS then matched; the tank strap stays met5 straight over the MIM column.
- Since the tank's MIMs turned (bottom plate on the tank, spice/lna_bank.spice as merged), the
  bank's units have no via4: their met3 plates are the tank column, with a met3-met5 stack at
  each end. XCT, the MIM field and XCC1 still use mim()'s via4 row.
