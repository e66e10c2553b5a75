# layout: the bias mirror's split devices gave LVS two drain nodes each

- Failed: lna_bias drawn with XMP0 and XMPG each split into two 2-finger halves placed in
  common centroid (XMPG_a XMP0_a XMPT XMPC XMP0_b XMPG_b), each half over its own half of the
  cascode (XMP0C, XMPGC): `signoff run build/scratch/bias.toml --only drc,lvs` gave
  "pfet_01v8_lvt: 11 in the layout, 7 in the schematic (parallel ones as one)".
- Cause: each half's drain (pm0, vg1) went only to its own cascode half, so the layout had two
  pm0 and two vg1 nodes where the schematic has one: the halves are not parallel devices to
  netgen (the bank's units met the same, layout-bank-shared-drain.md).
- Fix: the gap between the mirror row and the cascode row grew from 1 to 2 um and holds two met2
  lines, one joining the two pm0 links and one the two vg1 links (via1 on each link). LVS then
  matched (28 devices with XCTC in the core's field; 29 before, when XCTC was in the cell).
