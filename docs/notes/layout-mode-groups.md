# Low-gain mode drawn: the first DRC run of the finger groups and lna_mode

- Failed: `signoff run signoff/lna_core.toml --only drc,lvs` on the first drawing (2026-12-23):
  lvs passed, drc failed on four rules.
- lvtn.2 and nsdm.1 (0.38 um): the four cascode groups were each drawn by primitives.mos with
  their own lvtn and nsdm boxes, 0.43 um apart (1.2 um pitch for M2A's single finger); two
  boxes 0.07 um apart. Fix: one nsdm and one lvtn box over the four groups (layout/lna_cascode.py).
- capm.2b (1.2 um from a MIM's bottom plate to other met3) and capm.11 (1.34 um from capm to
  unrelated met3): lna_mode's ghg and glg stacks sat 0.85 um under its bypasses' plate, and its
  plate 0.59 um from XCT's capm. Fix: the MIMs 0.6 um higher in lna_mode, and lna_mode 1.6 um
  from XCT's capm (the core grows from 408 to 419 um wide).
- via.5a and m2.5 (0.085 um on two adjacent edges): met1 stubs that ended level with the met2
  line they land on, and two line ends 0.07 um past their vias. Fix: the stubs run 0.1 um past
  their lines, the lines 0.2 um past their end vias.
- After the fixes: drc and lvs pass; make lef (13 pins) and make antenna (0 violations) pass.
