# layout: lna_s2d redrawn for the push-pull output stage (issue 18, parts 5 and 6)

What was drawn (layout/lna_s2d.py; the pair, loads, degeneration, tail, neutraliser and the left
column as before). The right column is symmetric about its own axis, bottom up:

- XMS1, XMS2 (nfet_01v8_lvt, 41 x 3 um at L 0.3 each): two rows of 2-finger units, ABBA in row 0
  and BAAB in row 1, each run an island that ends on vss strips, a dummy at each row end. 41 is
  odd: A's 41st finger is on row 0's leftmost island and B's on row 1's rightmost, mirror images
  of each other, so both devices have 21 drain and 31 source strips. sg1 is on A's top bars and
  sg2 on B's bottom bars; outp's band runs under the sg1 bars, outn's over the sg2 bars, vss
  between them, out to a tap column at each end.
- XCX1 (left) and XCX2 (right), 22.4 x 22.4 um, side by side over the sinks. The 4.8 um between
  their plates holds the outp, vsf and outn risers (0.3 um apart, 1.2 um from each plate). Each
  bottom plate is 1.2 um wider at its bottom over its whole side, and its sg riser runs from
  there down at the row ends: sg1 at the left and sg2 at the right.
- XRX1, XRX2: one 0.35 x 20 um strip each, as in the schematic. Each runs along the top of its
  own MIM, with its sg head outside on the plate. The two vsf heads meet at the axis, and vsf
  goes down between the outputs to its pin.
- XMF1, XMF2 (nfet_01v8, 16 x 5 um each): one ABBA row of 2-finger units with dummies, as
  before, over XCX1. Its tap strip joins the pair column's right tap column, which now runs up
  beside it.
- The crossing: d1 and d2 each go down their riser to a met5 line. The two lines run side by side
  over XCX1's top plate (its d1 plate shields them from sg1) to the axis. There XCX1's and
  XCX2's top plates reach them by mirrored met4 tongues: d1 to outp's sink, d2 to outn's sink.
  Both lines start at d1's riser and end at the axis. d1's line is lower by as much as d2's
  follower bus is higher, so both risers are 12.2 um long and each drain carries the same extra
  metal.

Sizes are the named numbers at the top of layout/lna_s2d.py. The followers' and sinks'
ad/as/pd/ps in spice/lna_s2d.spice are now as drawn (0.29 x wf a strip): XMF1 has 13 drain and
8 source strips, XMF2 12 and 8, XMS1 and XMS2 21 and 31 each. The lead's lines had counted
8/9 and 21/21.

Cell size: 114.84 x 52.20 um (5,995 um2). The class-A drawing was 113.44 x 52.20 um (5,922 um2).
The sinks take a third of their former area, but the two 1 pF MIMs side by side (50.4 um with
their gap) now set the column's width. lna_core keeps its outline (419 x 256 um, area_um2
107,343.61) and its placement. The only change the core shows is that the outp, outn and vsf
pins moved to the axis (x 89.0 / 89.9 / 90.8 um in the cell), so the core's outp and outn lines
are 22 um longer (61.0 and 59.2 um, printed by layout/lna_core.py). The core's vss stack from
the bank, at x 78-82 um on the cell's rail, stays clear: the MIMs start 12.2 um up.

Failed on the way:

- `signoff run signoff/lna_core.toml --only drc,lvs`, first drawing: KLayout psdm.1 (0.38 um) in
  3 places. The XRX field's psdm (0.3 um around its rpm box) ended 0.065 um under the psdm of
  the followers' tap strip. Fix: the field's psdm runs on up to the tap's. lvs in that run
  stopped at "lef of lna_core: there is no file build/lef/lna_core.lef": lvs reads the port order
  from the LEF, so `make lef` comes before it on a fresh build/.
- Avoided rather than met: a single 0.35 um strip's field is under rpm.1a's 1.27 um width, so the
  field box of XRX1 and XRX2 is drawn 0.87 um tall (rpm 1.27 um).

Runs (2026-12-23, this tree; tt is tt, 1.8 V, 27 C):

- `make gds`, then `signoff run signoff/lna_core.toml --only drc,lvs`: drc passes (KLayout's deck,
  and Magic's full rules: "No errors found"); lvs: 162 devices and 13 ports match. `--only pex`:
  passes, 7,501 fF of wiring (7,562 fF on 7112315, the class-A drawing). `--only lef` passes.
  `make antenna`: 0 violations on lna_core and lna_trsw. `make lef`: 13 pins on lna_core.
- Wiring by net, summed from `signoff extract`, Magic, C only. The first figure is the cell
  alone: a scratch configuration whose schematic leaves out XCF, which is drawn in the core's
  field. The second is the same net in lna_core.

  | net | wiring (fF) | largest parts (fF) |
  |---|---|---|
  | d1 / d2 | 111.1 / 110.6 | to its sg 44.8 / 44.3 (the MIM's plate edges), d1-d2 19.9, to its source 21.4 / 21.2 |
  | sg1 / sg2 | 85.2 / 84.6 | to vss 29.2 / 30.1, to its own output 7.0 / 6.7 |
  | outp / outn, cell alone | 65.7 / 65.1 | vss 29.0 / 29.6, vdd 16.0 / 15.0, to each other 5.7, vsf 4.2 / 4.2 |
  | outp / outn, in lna_core | 75.1 / 76.6 | vsf 4.6 / 8.4: the core's outn line runs beside vsf's in the gap |

  The class-A drawing had 149.5 / 149.3 fF on outp / outn and 61.8 / 60.2 fF on d1 / d2 (same
  command on 7112315). d1-d2 rose from 12.4 to 19.9 fF, from d2's line over XCX1's d1 plate. That
  is one capacitor between the two drains, so both see it.
- `signoff sim signoff/lna.toml ac --corner tt --samples 0 --out build/signoff/lay-ac-tt`, with
  lna_core and lna_trsw extracted: gain_db 16.2024, imbalance_db -0.1106, imbalance_deg -0.026,
  center_err_mhz 6.384 (best code 3), gain_s2d_db -10.2105. Code peaks fpk_c0..c7_ghz: 2.54319,
  2.50442, 2.46812, 2.43362, 2.40071, 2.36883, 2.33913, 2.31025. The same bench on 7112315 (class-A
  stage, both cells extracted) gave gain_db 16.2740, imbalance +0.0402 dB / +1.408 deg,
  center_err_mhz 5.968, gain_s2d_db -10.1905. The balance is well within 1 dB and 5 deg, so no
  change to the symmetry was needed. XCT is as before: its re-trim is the lead's.
- Planted fault tests/faults/s2d_sink_drive_same_side.patch (XCX1 from d2, XCX2 from d1, in the
  schematic and the drawing), by hand on a copy: lvs matches (162 devices). With the schematic
  half alone, lvs fails on the two MIMs, so the drawing half is needed. The ac bench at tt (both
  cells extracted, `--out build/signoff/lay-fault`) gives gain_db 1.3197 at 2.44 GHz, under
  the gain row's 12 dB, with gain_s2d_db -25.09. The fault entry in signoff/lna.toml is the
  lead's.

Not run: the other corners, the other benches (noise, p1db, tran, stab and the margins on the
new stage), and `signoff run` on a whole configuration.
