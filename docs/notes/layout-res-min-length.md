# layout: res_high_po under 0.52 um long cannot be drawn clean in Magic's deck

- Failed: lna_s2d's XRS1/XRS2 (5.73 x 0.4 um, spice/lna_s2d.spice) drawn as the schematic says:
  `signoff run build/scratch/s2d.toml --only drc,lvs` (scratch configuration, kind analog),
  Magic: "xhrpoly resistor width < 0.35um (P+ poly.1a)" on both strips. KLayout's deck passed.
- Cause: Magic's sky130A tech takes the resistor body as the poly between the contact regions,
  0.08 um short of the drawn poly.res at each end (its extraction adds the 0.16 um back:
  `device rsubcircuit sky130_fd_pr__res_high_po_5p73 ... l=l+0.16`), and wants that body at
  least 0.35 um: drawn 0.51 um or more. Run here: the kit's own generator
  (`magic::gencell sky130::sky130_fd_pr__res_high_po_5p73 R1 w 5.73 l L`, magic -dnull) gave one
  Magic error at l = 0.5 and none at 0.52 and 0.6; asked for 0.4 it drew 0.5.
- The same holds for XRF (5.73 x 0.5, m=3, lna_s2d) and XRSN (5.73 x 0.5, m=30, lna_core).
- Fix in the layout: all three drawn at 0.52 um (RS_L, RF_L, RSN_L in layout/lna_core.py); the
  scratch schematic copies for LVS carry 0.52 um, so the layout matches only a schematic that
  does too. Pending for the schematic's owners: XRS1/XRS2, XRF and XRSN at l >= 0.52 (or another
  shape of the same resistance, e.g. a narrower strip), then a rerun of the rows: XRS sets the
  s2d's degeneration (its end resistance dominates at this length, so 0.4 -> 0.52 um adds only
  the body's share, rho x 0.12 / 5.73 ~ 7 ohm of ~95, not measured here).
