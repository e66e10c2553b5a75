# layout: rules the first drawings missed (all mended; none eased)

Each from `signoff run build/scratch/{bank,cascode}.toml --only drc,lvs` (KLayout's
sky130A_mr.drc on one thread, and Magic's full rules), on the first drawing of the cell.

- Magic licon.9 + psdm.5a: a poly contact must be 0.235 um from P diffusion (not the 0.19 um of
  licon.14 to N diffusion). The drivers' shared gate bar sat 0.215 um under the pfet; the pfet
  moved up 0.04 um.
- KLayout via.5a / Magic via.5a - via.4a: met1 must cover via1 by 0.085 um on two adjacent
  sides, not only on the long sides of a strip; the drivers' input pads grew to 0.32 um.
- KLayout m3.3cd / Magic met3.3d: met3 wider than 3 um needs 0.4 um to other met3, not 0.3.
  M1's s and d1 straps (19.5 um wide) were 0.3 um from the tap stack and the cascode leads.
- Magic capm.11: a met3 branch leaving a MIM's bottom plate beside its capm (the vcas bypass's
  vss plate reaching M1's tap) is taken as unrelated met3 within 1.34 um of capm at the
  branch's corner; the plate was widened over the tap at its full height instead.
- KLayout via.1a / via.2: two via1 arrays drawn on different grids over the same met1/met2
  (the g column and the gate bars) overlap; each array now covers its own part.
