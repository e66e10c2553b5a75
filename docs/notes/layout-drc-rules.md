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

Met drawing lna_s2d, lna_bias and the whole core (`signoff run build/scratch/{s2d,bias,core}.toml
--only drc,lvs`, same decks):

- KLayout nsdm.1 and lvtn.2 (0.38 um): islands of one row 0.4 um apart, each with its own
  implant box (0.15 um and 0.04 um apart); mos_row() now draws one box over the row.
- Magic licon.1/mcon, KLayout m1.7 (area of a hole): a tap strip drawn over a tap column put two
  contact arrays on top of each other, and two met1 legs of a dummy left a 0.1 um2 hole; tap
  strips now abut the columns with their contacts held back, a dummy's legs are one box.
- Magic LU.2: every n diffusion within 15 um of a p tap; the 34 um pair row and the tail
  cascode had taps only at their ends; taps under every row and beside the tail cascode.
- Magic licon.9: the 0.235 um from a poly contact to P diffusion holds for pfet gate bars too
  (mos() puts a pfet's bar 0.025 um further out).
- KLayout rpm.2 / psdm.1: two resistor fields 0.9 um apart (loads and filter); one field.
- KLayout m4.5ab / Magic met4.5b: met4 wider than 3 um wants 0.4 um; the bank's tank stacks'
  met4 sat 0.395 um from the end units' top plates.
- met5 is at least 1.6 um wide (a 1.5 um branch, a 1.28 um stack) and encloses via4 by 0.31 um
  (XCT's met5 drawn on its top plate's outline, 0.19 um).
- Not DRC but found by LVS: the s2d's vdd rail, moved up for the filter strips, ran its met1
  across XRB2's top joint (vdd on a gate resistor); the rail's met1 now starts right of it.

