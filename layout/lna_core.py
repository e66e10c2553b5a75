#!/usr/bin/env python3
"""lna_core layout: the drawn core of the 2.4 GHz LNA, by klayout.db alone.

Writes build/gds/lna_core.gds (top cell lna_core: cascode, bank, s2d, bias, the MIM field of
decoupling, snubber, XCF and XCTC, and XCT) and each block alone (lna_bank.gds, which the ac
bench probes as its own listed cell, lna_cascode.gds, lna_s2d.gds, lna_bias.gds); prints the
drawn straps' metal, width and length, from which their series resistance is derived. Sizes
follow spice/*.spice; each is a named number below, so a resize is an edit of one line.
Every coordinate is in nm (database unit 1 nm), on the kit's 5 nm grid.
Run: $PYTHON_EXE layout/lna_core.py [outdir]   (default build/gds)
"""
import os
import sys

import klayout.db as db

# ---- bank sizes (spice/lna_bank.spice) -------------------------------------------------------
BANK_UNITS = (1, 2, 4)      # unit cells a bit, bit 0 first
MIM_W = 5340                # unit MIM capm side, w = l = 5.34 um (60 fF); bottom plate on the tank
SW_WF = 2150                # unit switch finger width, nfet_01v8 (86 um in 40 fingers)
SW_L = 150                  # switch gate length
SW_NF = 40                  # fingers a unit switch (80 um); drawn as two halves of SW_NF/2
HOLD_L = 200.0              # unit hold resistor, res_high_po 0.35 um, length in um
HOLD_SEG = 4                # straight strips a hold resistor, in series (even: both ends on one side)
FEED_L = 100.0              # gate feed resistor a bit, um
FEED_SEG = 4                # strips a feed resistor (even)
DRV_WN, DRV_WP = 420, 840   # minimum CMOS drivers, nfet / pfet width (L 0.15)
BANK_VDD_X = 48000          # the bank's vdd pad (met5), left of the bb lines, under the hold Rs

# ---- cascode sizes (spice/lna_cascode.spice) -------------------------------------------------
M1_NF, M1_WF = 40, 5000     # M1 nfet_01v8_lvt 200 um, gate contacted at both ends
M2_NF, M2_WF = 4, 3500      # tank cascode, 14 um
M3_NF, M3_WF = 4, 2750      # steering cascode, 11 um
CAS_L = 150
RG_L = 110.0                # gate feed res_high_po 0.35 x 110 um
RG_SEG = 4                  # vertical strips left of the g column
CV_W = 40000                # vcas bypass MIM, 40 x 40 um
CV_X, CV_Y = 25200, 7000 - 200 - CV_W   # its capm: right of M1, top level with the g, s edge
TANK_CH = (20800, 24800)    # tank's met5 channel from M2's drain up to the top edge

# ---- s2d sizes (spice/lna_s2d.spice) ---------------------------------------------------------
PAIR_NF, PAIR_WF, PAIR_L = 24, 5000, 150    # XM1, XM2: nfet_01v8_lvt 120 um each, 5 um fingers
CC_W = 20000                # XCC1, XCC2 coupling MIMs, 20 x 20 um
RB_L, RB_SEG = 20.0, 2      # XRB1, XRB2 res_high_po 0.35 x 20 um, two strips each
RS_W, RS_L = 5730, 0.52     # XRS1, XRS2 degeneration, res_high_po 5.73 um wide; the schematic's
                            # 0.4 um is under Magic's least body (docs/notes/layout-res-min-length.md)
RL_W, RL_L = 5730, 0.75     # XRL1, XRL2 loads, res_high_po 5.73 x 0.75 um
CN_W = 5000                 # XCN tail neutraliser MIM, 5 x 5 um
RN_W, RN_L = 1410, 0.8      # XRN res_high_po 1.41 x 0.8 um
RF_W, RF_L, RF_N = 5730, 0.52, 3    # XRF: the loads' supply filter, 3 res_high_po 5.73 um in
                            # parallel; the schematic's 0.5 um is under Magic's least body
CF_W, CF_N = 30000, 12      # XCF: vl's 12 MIMs of 30 x 30 um, drawn in the core's MIM field
MTC_NF, MTC_WF, MTC_L = 8, 10000, 150       # XMTC tail cascode, nfet_01v8_lvt 80 um
MT_NF, MT_WF, MT_L, MT_ROWS = 100, 3000, 300, 2     # XMT tail, nfet_01v8_lvt 300 um, L 0.3
MF_NF, MF_WF, MF_L = 32, 5000, 150          # XMF1, XMF2 followers, nfet_01v8 160 um each
MS_NF, MS_WF, MS_L, MS_ROWS = 121, 3000, 300, 4     # XMS1, XMS2 sinks, nfet_01v8_lvt 363 um each

# ---- bias sizes (spice/lna_bias.spice) ------------------------------------------------------
BN_W, BN_L, BNC_L = 4000, 1000, 500     # XMN0, XMN1 (L 1) and cascodes XMN0C, XMN1C (L 0.5), 4 um
BP_L = 500                  # every pfet_01v8_lvt, L 0.5
BP0_WF = 5000               # XMP0, XMP0C: 20 um in 4 fingers (two 2-finger halves)
BPG_WF = 8915               # XMPG, XMPGC: 35.66 um in 4 fingers
BPT_WF = 6900               # XMPT, XMPTC: 13.8 um in 2 fingers
BPC_WF = 4000               # XMPC: 8 um in 2 fingers
MRC_W, MR1_W, MCD_W, MTCR_W = 1200, 5000, 420, 800     # nfet_01v8_lvt, L 0.15
MTR_W, MTR_L = 3000, 300    # XMTR nfet_01v8_lvt, one 3 um finger of XMT
MTX_W = 1000                # XMTX nfet_01v8
R_IN, R_P, R_C, R_T, R_SF, R_CM = 4.06, 4.06, 17.0, 12.8, 4.06, 4.06   # res_high_po 0.35 um
C_B = 22400                 # XCG, XCC, XCT, XCS: 22.4 um MIMs (1 pF)
CTC_W, CTC_N = 30000, 2     # XCTC: 2 MIMs of 30 x 30 um, drawn in the core's MIM field
CM_W = 15800                # XCM

# ---- the core's own parts (spice/lna_core.spice) ---------------------------------------------
CT_W = 17710                # XCT fixed tank MIM, 17.71 x 17.71 um; top plate on vss, bottom on tank
CD_W, CD_N = 30000, 28      # XCD decoupling: 28 MIMs of 30 x 30 um (50.4 pF)
CSN_N = 14                  # XCSN snubber: 14 MIMs of 30 x 30 um
RSN_W, RSN_L, RSN_N = 5730, 0.52, 30    # XRSN: 30 res_high_po 5.73 um wide in parallel; the
                            # schematic's 0.5 um is under Magic's least body (see XRS)
FIELD_ROWS, FIELD_PITCH = 7, 32000     # MIM field, 8 columns: 0-1 XCF (12) and XCTC (2) on a vss
                            # plate, the snubber resistors, 2-3 XCSN on snb, 4-7 XCD on vss

RES_W = 350                 # res_high_po width used throughout (kit widths 0.35 0.69 1.41 2.85 5.73)
RES_HEADS_UM = 0.968        # a 0.35 um res_high_po strip's two heads, as body length: the kit's model
                            # gives R = 0.963 k + 0.995 k/um x l at tt (0.987 um at res low, 0.960 high)

# ---- layers (kit's sky130A.lyp) --------------------------------------------------------------
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "polyres": (66, 13),
    "licon": (66, 44), "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20), "via3": (70, 44),
    "m4": (71, 20), "via4": (71, 44), "m5": (72, 20), "capm": (89, 44), "nsdm": (93, 44),
    "psdm": (94, 20), "lvtn": (125, 44), "rpm": (86, 20),
}
PIN = {"li": (67, 16), "m1": (68, 16), "m2": (69, 16), "m3": (70, 16), "m4": (71, 16),
       "m5": (72, 16)}
LABEL = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5),
         "m5": (72, 5)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]
# cut between metal i and i+1: layer, size, space, enclosure kept on both metals
CUT = {
    "li": ("mcon", 170, 190, 60),     # m1 0.03 / 0.06 around mcon
    "m1": ("via1", 150, 170, 85),     # m1 and m2 0.055 / 0.085 around via
    "m2": ("via2", 200, 200, 85),     # m2 0.04 / 0.085, m3 0.065 around via2
    "m3": ("via3", 200, 200, 90),     # m3 0.06 / 0.09, m4 0.065 around via3
    "m4": ("via4", 800, 800, 310),    # m4 0.19, m5 0.31 around via4
}


STRAPS = []                 # (cell, net, metal, width nm, length nm, what): printed by main()


def strap(cell, net, metal, w, l, what):
    STRAPS.append((cell, net, metal, w, l, what))


def g5(v):
    """Snap down to the 5 nm grid."""
    return int(v) // 5 * 5


class Draw:
    """Shapes into one cell, in nm."""

    def __init__(self, layout, name):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.idx = {}
        self.pins = {}

    def layer(self, key):
        if key not in self.idx:
            ld = LAYERS.get(key) or key
            self.idx[key] = self.ly.layer(ld[0], ld[1])
        return self.idx[key]

    def box(self, key, x1, y1, x2, y2):
        x1, x2 = sorted((int(x1), int(x2)))
        y1, y2 = sorted((int(y1), int(y2)))
        assert x1 % 5 == 0 and y1 % 5 == 0 and x2 % 5 == 0 and y2 % 5 == 0, (key, x1, y1, x2, y2)
        assert x2 > x1 and y2 > y1, (key, x1, y1, x2, y2)
        self.cell.shapes(self.layer(key)).insert(db.Box(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def cuts(self, key, x1, y1, x2, y2, size, space, minimum=1):
        """A centred array of square cuts inside the box; returns their number."""
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        nx = (x2 - x1 - size) // (size + space) + 1
        ny = (y2 - y1 - size) // (size + space) + 1
        if nx < 1 or ny < 1 or nx * ny < minimum:
            raise ValueError("no room for %s in %s" % (key, (x1, y1, x2, y2)))
        sx = g5(x1 + (x2 - x1 - nx * size - (nx - 1) * space) // 2)
        sy = g5(y1 + (y2 - y1 - ny * size - (ny - 1) * space) // 2)
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (size + space), sy + j * (size + space)
                self.box(key, x, y, x + size, y + size)
        return nx * ny

    def stack(self, x1, y1, x2, y2, lo, hi):
        """Metal from lo to hi over one box, with full cut arrays between them."""
        a, b = METALS.index(lo), METALS.index(hi)
        for m in METALS[a:b + 1]:
            self.box(m, x1, y1, x2, y2)
        for m in METALS[a:b]:
            key, size, space, enc = CUT[m]
            self.cuts(key, x1 + enc, y1 + enc, x2 - enc, y2 - enc, size, space)

    def pin(self, metal, x1, y1, x2, y2, name):
        """Port: drawing, pin box and text on the metal that is the net."""
        self.box(metal, x1, y1, x2, y2)
        self.box(PIN[metal], x1, y1, x2, y2)
        self.pins[name] = (metal, (x1, y1, x2, y2))
        t = db.Text(name, db.Trans((x1 + x2) // 2, (y1 + y2) // 2))
        self.cell.shapes(self.layer(LABEL[metal])).insert(t)

    def place(self, other, x, y):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), db.Trans(x, y)))


# ---- devices ---------------------------------------------------------------------------------
def mos(d, x0, y0, kind, nf, wf, l, bars=("top",), ext=(130, 130), drain_m1=1.0):
    """Multi-finger MOS, diffusion's lower-left at (x0, y0), fingers vertical.

    kind: nfet, nfet_lvt, pfet (nwell drawn here), pfet_lvt. S/D strip i (0..nf) has licons,
    li1, mcons and a 0.26 um met1 strip over the diffusion; even strips are sources, odd
    drains. Gate bars (poly, licon, li1, mcon, met1) join the fingers at the ends in bars;
    ext gives the finger end beyond diffusion at the (bottom, top) end that has no bar.
    drain_m1 < 1 keeps the drains' met1 (and mcons) to that middle part of the finger width, or
    a pair (from, to) to that part of it, leaving li1 to spread the current, so that the drain
    couples less to the source strips.
    Returns the strip centres, the diffusion box and the met1 gate bar boxes.
    """
    pitch = l + 330
    w = 290 + nf * pitch
    d.box("diff", x0, y0, x0 + w, y0 + wf)
    gx = [x0 + 310 + i * pitch for i in range(nf)]
    bo = 135 if kind.startswith("nfet") else 160    # poly contact to P diffusion: 0.235 um
    lo = y0 - (bo + 330 if "bottom" in bars else ext[0])
    hi = y0 + wf + (bo + 330 if "top" in bars else ext[1])
    for x in gx:
        d.box("poly", x, lo, x + l, hi)
    sd = [x0 + 145 + i * pitch for i in range(nf + 1)]
    for x in sd:
        d.cuts("licon", x - 85, y0 + 60, x + 85, y0 + wf - 60, 170, 170)
        d.box("li", x - 85, y0 - 20, x + 85, y0 + wf + 20)
        m1a, m1b = y0, y0 + wf
        if sd.index(x) % 2 == 1 and isinstance(drain_m1, tuple):
            m1a, m1b = g5(y0 + wf * drain_m1[0]), g5(y0 + wf * drain_m1[1])
        elif sd.index(x) % 2 == 1 and drain_m1 < 1.0:
            m1a = g5(y0 + wf * (1 - drain_m1) / 2)
            m1b = y0 + wf - (m1a - y0)
        d.cuts("mcon", x - 85, max(m1a, y0) + 60, x + 85, min(m1b, y0 + wf) - 60, 170, 190)
        d.box("m1", x - 130, m1a, x + 130, m1b)
    gbars = {}
    for end in bars:
        yb = y0 + wf + bo if end == "top" else y0 - bo - 330
        bx1, bx2 = gx[0] - 60, gx[-1] + l + 60
        d.box("poly", bx1, yb, bx2, yb + 330)
        n = d.cuts("licon", bx1 + 50, yb + 80, bx2 - 50, yb + 250, 170, 170)
        cx1 = bx1 + 50 + ((bx2 - bx1 - 100) - (n * 170 + (n - 1) * 170)) // 2
        cx1 = g5(cx1)
        cx2 = cx1 + n * 170 + (n - 1) * 170
        d.box("npc", cx1 - 100, yb - 20, cx2 + 100, yb + 350)
        d.box("li", cx1 - 80, yb + 80, cx2 + 80, yb + 250)
        d.cuts("mcon", cx1, yb + 80, cx2, yb + 250, 170, 190)
        gbars[end] = d.box("m1", cx1 - 80, yb + 50, cx2 + 80, yb + 280)
    imp = "nsdm" if kind.startswith("nfet") else "psdm"
    d.box(imp, x0 - 125, y0 - 125, x0 + w + 125, y0 + wf + 125)
    if kind.endswith("_lvt"):
        d.box("lvtn", x0 - 180, y0 - 180, x0 + w + 180, y0 + wf + 180)
    if kind.startswith("pfet"):
        d.box("nwell", x0 - 180, y0 - 180, x0 + w + 180, y0 + wf + 180)
    return {"sd": sd, "diff": (x0, y0, x0 + w, y0 + wf), "bars": gbars, "w": w}


def tap(d, x1, y1, x2, y2, kind="p", ends=0):
    """Substrate (p) or well (n) tap strip with licons, li1, mcons and met1 over it; ends
    keeps the contacts that much further from the left and right ends (a strip abutting a
    tap column there)."""
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm" if kind == "p" else "nsdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    if kind == "n":
        d.box("nwell", x1 - 180, y1 - 180, x2 + 180, y2 + 180)
    d.cuts("licon", x1 + 120 + ends, y1 + 120, x2 - 120 - ends, y2 - 120, 170, 170)
    d.box("li", x1, y1, x2, y2)
    d.cuts("mcon", x1 + 60 + ends, y1 + 60, x2 - 60 - ends, y2 - 60, 170, 190)
    d.box("m1", x1, y1, x2, y2)


def res_strip(d, x0, y0, body_um, vertical=False, w=None):
    """One straight res_high_po strip of width w (default RES_W): poly, poly.res over the body,
    at each head licon slots 0.19 x 2 um at a 0.71 um pitch (as the kit's Magic generator
    places them: 1 slot at 0.35 um, 2 at 1.41, 8 at 5.73), li1, mcons and met1. (x0, y0) is the
    poly's lower-left corner. Returns the met1 boxes of the (first, second) head: left, right or
    bottom, top. rpm, psdm and npc are drawn over a whole field by res_field()."""
    w = RES_W if w is None else w
    body = int(round(body_um * 1000))
    span = body + 2 * 2080
    nslot = (w - 160 + 520) // 710
    s0 = g5((w - nslot * 190 - (nslot - 1) * 520) // 2)

    def bx(key, a1, b1, a2, b2):     # a along the strip, b across it
        if vertical:
            return d.box(key, x0 + b1, y0 + a1, x0 + b2, y0 + a2)
        return d.box(key, x0 + a1, y0 + b1, x0 + a2, y0 + b2)

    def cx(key, a1, b1, a2, b2, size, space):
        if vertical:
            return d.cuts(key, x0 + b1, y0 + a1, x0 + b2, y0 + a2, size, space)
        return d.cuts(key, x0 + a1, y0 + b1, x0 + a2, y0 + b2, size, space)

    bx("poly", 0, 0, span, w)
    bx("polyres", 2080, 0, 2080 + body, w)
    heads = []
    for a in (80, span - 2080):
        for i in range(nslot):
            b = s0 + i * 710
            bx("licon", a, b, a + 2000, b + 190)
        lo, hi = (0, 2160) if a == 80 else (span - 2160, span)
        bx("li", lo, 0, hi, w)
        cx("mcon", lo + 120, 90, hi - 120, w - 90, 170, 190)
        heads.append(bx("m1", lo + 30, 0, hi - 30, w))
    return heads


def res_field(d, x1, y1, x2, y2):
    """rpm, psdm and npc over a field of res_high_po strips (the box of their poly)."""
    d.box("npc", x1 - 100, y1 - 100, x2 + 100, y2 + 100)
    d.box("rpm", x1 - 200, y1 - 200, x2 + 200, y2 + 200)
    d.box("psdm", x1 - 300, y1 - 300, x2 + 300, y2 + 300)


def mim(d, x0, y0, w, via4=True, v3space=200):
    """cap_mim_m3_1 of side w with capm's lower-left at (x0, y0): capm, the via3 array to a met4
    top plate inset 0.195 um, and (via4) a row of via4 to met5 over it. The met3 bottom plate is
    the caller's (>= 0.14 um around capm). Returns the met4 top plate."""
    d.box("capm", x0, y0, x0 + w, y0 + w)
    top = d.box("m4", x0 + 195, y0 + 195, x0 + w - 195, y0 + w - 195)
    if not via4:
        d.cuts("via3", x0 + 445, y0 + 445, x0 + w - 445, y0 + w - 445, 200, v3space)
        return top
    # Magic cannot stack via4 on the MIM contact (both take the met4 plane): via4 in a middle
    # row, via3 above and below it, 0.3 um apart
    ym = g5(y0 + w // 2 - 400)
    d.cuts("via4", top[0] + 190, ym, top[2] - 190, ym + 800, 800, 800)
    d.cuts("via3", x0 + 445, y0 + 445, x0 + w - 445, ym - 300, 200, v3space)
    d.cuts("via3", x0 + 445, ym + 1100, x0 + w - 445, y0 + w - 445, 200, v3space)
    return top


def res_chain(d, x0, y0, total_um, seg, pitch=1200, vertical=False, ends=0, w=None):
    """A resistor of total_um in seg straight strips joined head to head by met1, so that both
    ends sit on one side (ends 0: left or bottom; 1: right or top). Returns the met1 boxes of
    the first strip's and the last strip's end heads, and the poly field box."""
    assert seg % 2 == 0
    assert w in (None, RES_W) or seg == 1, "chains are drawn in RES_W strips"
    # drawn to value: each strip brings its own two heads, so the seg strips are shortened by
    # the (seg - 1) extra heads' worth to keep the chain at the value of one strip of total_um
    # (the schematics list the strips as drawn)
    body = round((total_um - (seg - 1) * RES_HEADS_UM) / seg / 0.005) * 0.005
    heads = []
    for i in range(seg):
        if vertical:
            heads.append(res_strip(d, x0 + i * pitch, y0, body, vertical=True, w=w))
        else:
            heads.append(res_strip(d, x0, y0 + i * pitch, body, w=w))
    for i in range(seg - 1):
        side = 1 - ends if i % 2 == 0 else ends        # first joint at the far side
        a, b = heads[i][side], heads[i + 1][side]
        d.box("m1", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
    span = int(round(body * 1000)) + 4160
    w = RES_W if w is None else w
    if vertical:
        field = (x0, y0, x0 + (seg - 1) * pitch + w, y0 + span)
    else:
        field = (x0, y0, x0 + span, y0 + (seg - 1) * pitch + w)
    return heads[0][ends], heads[-1][ends], field


# ---- rows of islands (matched devices) -------------------------------------------------------
ISL_GAP = 400               # diffusion gap between islands of a row


def mos_row(d, x0, y0, kind, wf, l, islands, gap=ISL_GAP):
    """Islands side by side, diffusion bottoms at y0. Each island is (gate, side, nets): its
    gate net, the side of its gate bar ('top' or 'bottom') and the nets of its nf + 1 S/D
    strips. A dummy island has every net 'dummy': its strips and gate bar are joined in met1
    (tied to a rail by the caller). Returns the islands as mos() dicts with 'gate', 'side',
    'nets' and the row's strips as (x, net) pairs."""
    out, strips, x = [], [], x0
    for gate, side, nets in islands:
        m = mos(d, x, y0, kind, len(nets) - 1, wf, l, bars=(side,))
        m.update(gate=gate, side=side, nets=nets)
        if gate == "dummy":
            b = m["bars"][side]
            ya, yb = (y0, b[3]) if side == "top" else (b[1], y0 + wf)
            d.box("m1", m["sd"][0] - 130, ya, m["sd"][-1] + 130, yb)
        out.append(m)
        strips += list(zip(m["sd"], nets))
        x = m["diff"][2] + gap
    # one implant (and lvtn) box over the row: island boxes 0.4 um apart break nsdm.1, lvtn.2
    x2 = out[-1]["diff"][2]
    d.box("nsdm" if kind.startswith("nfet") else "psdm", x0 - 125, y0 - 125, x2 + 125, y0 + wf + 125)
    if kind.endswith("_lvt"):
        d.box("lvtn", x0 - 180, y0 - 180, x2 + 180, y0 + wf + 180)
    if kind.startswith("pfet"):
        d.box("nwell", x0 - 180, y0 - 180, x2 + 180, y0 + wf + 180)
    return out, strips


def row_w(units, l, gap=ISL_GAP):
    """Width of a row of islands of the given finger counts."""
    return sum(290 + n * (l + 330) for n in units) + gap * (len(units) - 1)


def sd_band(d, strips, net, y1, y2, xa=None, xb=None, layer="m2"):
    """A met2 strap over [y1, y2] from the first to the last strip of net (or xa..xb), with
    via1 on every strip of that net. Returns its box."""
    xs = [x for x, n in strips if n == net]
    x1 = min(xs) - 130 if xa is None else min(xa, min(xs) - 130)
    x2 = max(xs) + 130 if xb is None else max(xb, max(xs) + 130)
    box = d.box(layer, x1, y1, x2, y2)
    for x in xs:
        d.cuts("via1", x - 75, y1 + 85, x + 75, y2 - 85, 150, 170)
    return box


def gate_bus(d, isl, gate, xa=None, xb=None):
    """met1 joining the gate bars of one net (all on one side); returns its box."""
    bars = [m["bars"][m["side"]] for m in isl if m["gate"] == gate]
    sides = {m["side"] for m in isl if m["gate"] == gate}
    assert len(sides) == 1, (gate, sides)
    x1 = min(b[0] for b in bars) if xa is None else min(xa, min(b[0] for b in bars))
    x2 = max(b[2] for b in bars) if xb is None else max(xb, max(b[2] for b in bars))
    return d.box("m1", x1, bars[0][1], x2, bars[0][3])


def abba(n_a, n_b, start="A"):
    """A sequence of n_a A's and n_b B's in ABBA order (BAAB when start is 'B')."""
    pat = "ABBA" if start == "A" else "BAAB"
    seq = [pat[i % 4] for i in range(n_a + n_b)]
    # trim the tail so that the counts come out right
    while seq.count("A") != n_a or seq.count("B") != n_b:
        over = "A" if seq.count("A") > n_a else "B"
        i = max(j for j, c in enumerate(seq) if c == over)
        seq[i] = "B" if over == "A" else "A"
    return seq


def mim_plate(d, x0, y0, w, ext=(0, 0, 0, 0), via4=False, v3space=1000):
    """cap_mim_m3_1 of side w at (x0, y0) with its met3 bottom plate, 0.2 um around capm and
    ext = (left, bottom, right, top) more on each side (whole sides: a branch beside capm
    fails Magic's capm.11). Returns (capm box, met4 top plate, met3 plate)."""
    top = mim(d, x0, y0, w, via4=via4, v3space=v3space)
    plate = d.box("m3", x0 - 200 - ext[0], y0 - 200 - ext[1], x0 + w + 200 + ext[2],
                  y0 + w + 200 + ext[3])
    return (x0, y0, x0 + w, y0 + w), top, plate


# ---- the bank --------------------------------------------------------------------------------
ROW_PITCH = 7000            # one unit a row: MIM beside its switch; the bottom plates are one column


def draw_bank(ly):
    """lna_bank: ports tank tune2 tune1 tune0 vdd vss (spice/lna_bank.spice)."""
    d = Draw(ly, "lna_bank")
    nunits = sum(BANK_UNITS)
    bit_of_row = [b for b, n in enumerate(BANK_UNITS) for _ in range(n)]
    half = SW_NF // 2
    sw_w = 290 + half * (SW_L + 330)
    hold_span = int(round(HOLD_L / HOLD_SEG * 1000)) + 4160

    # columns, x (nm)
    x_res = 0                                   # hold resistor field
    x_bb = [hold_span + 1250 + 1000 * k for k in range(3)]  # bb_k lines (met2, 0.5 um)
    x_mim = x_bb[-1] + 1200                     # met3 bottom plate's left edge
    x_pad = x_mim + 200 + MIM_W + 1400          # d_k's met3 pad, 1.4 um from capm (Magic capm.11)
    x_sw = x_pad + 1200                         # switch diffusion's left edge
    x_spine = x_sw + sw_w + 510                 # vss spine, met4 and met5, 4 um
    spine_w = 4000
    x_g = [x_spine + spine_w + 800 + 1000 * k for k in range(3)]  # g_k lines (met2)
    x_feed = x_g[-1] + 1600                     # gate feed resistors, vertical strips

    # switch stack in a row (y from the row's bottom): gate bar, half A, tap, half B, gate bar
    ya, yt, yb = 465, 465 + SW_WF + 300, 465 + SW_WF + 300 + 410 + 300
    row_h = yb + SW_WF + 465
    assert row_h <= ROW_PITCH - 700
    ymid = row_h // 2
    cap_y = ymid - MIM_W // 2
    cap_y = g5(cap_y)
    dk_area = 0

    for r in range(nunits):
        k = bit_of_row[r]
        y = r * ROW_PITCH
        # unit MIM: its bottom plate is the tank column (met3); its met4 top plate (d_k) has a
        # tongue right to a met3 pad by the switch and a band left to the hold resistor
        top = mim(d, x_mim + 200, y + cap_y, MIM_W, via4=False)
        ymc = y + cap_y + MIM_W // 2
        d.box("m4", top[2] - 10, ymc - 300, x_pad + 600, ymc + 300)
        d.cuts("via3", x_pad + 90, ymc - 210, x_pad + 510, ymc + 210, 200, 200)
        pad_ = d.box("m3", x_pad, y + ya + SW_WF // 2 - 300, x_pad + 600, y + yb + SW_WF // 2 + 300)
        dk_area += (pad_[2] - pad_[0]) * (pad_[3] - pad_[1]) + (x_pad + 600 - top[2]) * 600
        # unit switch, two halves of SW_NF/2 fingers around a shared substrate tap
        ha = mos(d, x_sw, y + ya, "nfet", half, SW_WF, SW_L, bars=("bottom",), drain_m1=0.5)
        hb = mos(d, x_sw, y + yb, "nfet", half, SW_WF, SW_L, bars=("top",), drain_m1=0.5)
        tap(d, x_sw + 145 - 85, y + yt, x_sw + sw_w - 145 + 85, y + yt + 410, "p")
        # sources (even strips) join the tap's met1; met1 + met2 source bar on to the spine
        for i, x in enumerate(ha["sd"]):
            if i % 2 == 0:
                d.box("m1", x - 130, y + ya + SW_WF, x + 130, y + yb)
        bar = (x_sw, y + ya + SW_WF + 140, x_spine, y + yb - 140)
        d.box("m1", *bar)
        d.box("m2", *bar)
        d.cuts("via1", bar[0] + 85, bar[1] + 85, bar[2] - 85, bar[3] - 85, 150, 170)
        d.stack(x_spine, y + 700, x_spine + spine_w, y + row_h - 700, "m1", "m4")
        # drains (odd strips): via1 to a 0.6 um met2 bus across the half's middle, which runs
        # left to a via2 block under the bottom plate; no met3 over the switch (coupling to
        # the source strips and gate bars)
        for h in (ha, hb):
            yc = h["diff"][1] + SW_WF // 2
            d.box("m2", x_pad, yc - 300, h["sd"][-2] + 130, yc + 300)
            for i, x in enumerate(h["sd"]):
                if i % 2 == 1:
                    d.cuts("via1", x - 75, yc - 75, x + 75, yc + 75, 150, 170)
            d.cuts("via2", x_pad + 85, yc - 215, x_pad + 515, yc + 215, 200, 200)
        # gate bars to the g_k line right of the spine (met1 under the spine), via1 there
        for h, end in ((ha, "bottom"), (hb, "top")):
            b = h["bars"][end]
            d.box("m1", b[0], b[1], x_g[k] + 250, b[3])
            yc = (b[1] + b[3]) // 2
            d.box("m1", x_g[k] - 250, yc - 165, x_g[k] + 250, yc + 165)
            d.cuts("via1", x_g[k] - 75, yc - 75, x_g[k] + 75, yc + 75, 150, 170)
        # hold resistor: HOLD_SEG strips in the row, both ends at the right
        ry = y + ymid - (HOLD_SEG - 1) * 1200 // 2 - RES_W // 2
        ry = g5(ry)
        first, last, _ = res_chain(d, x_res, ry, HOLD_L, HOLD_SEG, ends=1)
        # d_k: a met4 band from the top plate left over the tank column and the bb lines to the
        # first strip's head, via3 down onto a met3 pad there
        hx1, hy1, hx2, hy2 = first
        band = d.box("m4", hx1, hy1 - 150, top[0] + 10, hy2 + 150)
        dk_area += (band[2] - band[0]) * (band[3] - band[1])
        d.box("m3", hx1, hy1 - 150, hx2, hy2 + 150)
        d.cuts("via3", hx1 + 300, hy1 - 60, hx1 + 700, hy2 + 60, 200, 200)
        d.box("m2", hx1, hy1, hx2, hy2)
        if r > 0 and bit_of_row[r - 1] == k:
            # the bit's units share one d_k (one node in the schematic): met2 up from the
            # unit below, over the heads, away from the MIMs
            d.box("m2", hx2 - 350, hy1 - ROW_PITCH, hx2, hy2)
        d.cuts("via1", hx1 + 85, hy1 + 85, hx1 + 85 + 150, hy2 - 85, 150, 170)
        d.cuts("via2", hx2 - 85 - 200, hy1 + 75, hx2 - 85, hy2 - 75, 200, 200)
        # bb_k: met1 from the last strip's head to the bb_k line
        lx1, ly1, lx2, ly2 = last
        d.box("m1", lx1, ly1, x_bb[k] + 250, ly2)
        d.cuts("via1", x_bb[k] - 75, ly1 + 100, x_bb[k] + 75, ly2 - 100, 150, 170)
    top_y = (nunits - 1) * ROW_PITCH + row_h
    res_field(d, x_res, 0, x_res + hold_span, top_y)

    # tank: the units' bottom plates as one met3 column, with a met3-met5 stack at each end
    col = d.box("m3", x_mim, cap_y - 200, x_mim + MIM_W + 400,
                (nunits - 1) * ROW_PITCH + cap_y + MIM_W + 200)
    # (their met4 0.6 um from the nearest top plate: met4 over 3 um wide wants 0.4 um)
    d.box("m3", x_mim, -2000, x_mim + MIM_W + 400, col[1])
    d.stack(x_mim, -2000, x_mim + MIM_W + 400, col[1] - 200, "m3", "m5")
    d.box("m3", x_mim, col[3], x_mim + MIM_W + 400, col[3] + 2200)
    d.stack(x_mim, col[3] + 200, x_mim + MIM_W + 400, col[3] + 2200, "m3", "m5")
    d.tank_bottom = (x_mim, -2000, x_mim + MIM_W + 400, col[1] - 200)
    tank = (x_mim, col[3] + 200, x_mim + MIM_W + 400, col[3] + 2200)
    strap("lna_bank", "tank", "met3", MIM_W + 400, col[3] - col[1],
          "the units' bottom plates as one column; met5 stacks at both ends")
    strap("lna_bank", "d_k", "met2", 600, x_sw + sw_w - x_pad,
          "drain bus, one a half unit (2 a unit), via2 to the met3 pad under the top plate's tongue")
    strap("lna_bank", "vss", "met1+met2", (yb - 140) - (ya + SW_WF + 140), x_spine - x_sw,
          "source bar a unit (both halves' sources), into the vss spine")
    # vss spine: met4 and met5, from the bottom band to the top row
    y_band = -6500                              # first routing track (met3)
    tracks = [y_band - 1000 * t for t in range(9)]
    y_bot = tracks[-1] - 1200
    d.box("m4", x_spine, y_bot, x_spine + spine_w, top_y)
    d.spine_top = top_y
    strap("lna_bank", "vss", "met4+met5", spine_w, top_y - y_bot,
          "spine beside the switches, from the driver band to the top unit")
    d.box("m5", x_spine, y_bot, x_spine + spine_w, top_y)
    d.cuts("via4", x_spine + 310, y_bot + 310, x_spine + spine_w - 310, top_y - 310, 800, 800)

    # drivers: per bit, inverter A (tune_k -> bb_k) and B (bb_k -> b_k), below row 0
    y1 = -3370                                   # nfet diffusion top; pfets above in one nwell
    yp = y1 + 640                                # pfet diffusion bottom: 0.235 um from the poly licon
    xd = x_mim + 1400
    inv = []
    for i in range(6):
        x0 = xd + i * 2400
        n = mos(d, x0, y1 - DRV_WN, "nfet", 1, DRV_WN, SW_L, bars=("top",))
        p = mos(d, x0, yp, "pfet", 1, DRV_WP, SW_L, bars=(), ext=(340, 130))
        # sources to the rails
        d.box("m1", n["sd"][0] - 130, y1 - 720 - 10, n["sd"][0] + 130, y1 - DRV_WN)
        d.box("m1", p["sd"][0] - 130, yp + DRV_WP, p["sd"][0] + 130, yp + DRV_WP + 310)
        # output: met2 line from the nfet drain over the pfet drain, down to the band
        xo = n["sd"][1]
        d.cuts("via1", xo - 75, y1 - DRV_WN + 135, xo + 75, y1 - 135, 150, 170)
        d.cuts("via1", xo - 75, yp + 200, xo + 75, yp + DRV_WP - 200, 150, 170)
        # input: the gate bar's met1 runs left to a via1 pad
        b = n["bars"]["top"]
        xi = x0 - 450
        d.box("m1", xi - 160, y1 + 140, b[2], y1 + 460)
        d.cuts("via1", xi - 75, y1 + 225, xi + 75, y1 + 375, 150, 170)
        d.box("m2", xi - 160, y1 + 140, xi + 160, y1 + 460)
        inv.append((xi, xo))
    x_drv_end = xd + 6 * 2400
    tap(d, xd - 1000, y1 - 1130, x_spine + spine_w, y1 - 720, "p")           # vss rail
    tap(d, xd - 1000, yp + DRV_WP + 300, x_drv_end, yp + DRV_WP + 710, "n")   # vdd rail
    d.box("nwell", xd - 1180, yp - 180, x_drv_end + 180, yp + DRV_WP + 890)
    d.stack(x_spine, -5900, x_spine + spine_w, y1 - 300, "m1", "m4")

    def riser(x, y_from, y_to, t, w=260):
        """met2 line at x from y_from to y_to, with a via2 onto track t (met3)."""
        d.box("m2", x - w // 2, min(y_from, y_to), x + w // 2, max(y_from, y_to))
        yt_ = tracks[t]
        d.box("m2", x - 180, yt_ - 240, x + 180, yt_ + 240)
        d.cuts("via2", x - 100, yt_ - 100, x + 100, yt_ + 100, 200, 200)

    def track(t, xa, xb):
        d.box("m3", min(xa, xb) - 250, tracks[t] - 250, max(xa, xb) + 250, tracks[t] + 250)

    # gate feed resistors: vertical strips right of the g lines, ends at the bottom
    feed_pitch = 1200
    for k in range(3):
        fx = x_feed + k * FEED_SEG * feed_pitch
        a, b, field = res_chain(d, fx, 0, FEED_L, FEED_SEG, feed_pitch, vertical=True)
        if k == 0:
            f0 = field
        # end a <- b_k (from driver B_k), end b -> g_k
        xa, xb = (a[0] + a[2]) // 2, (b[0] + b[2]) // 2
        for (hx, t) in ((xa, 3 + k), (xb, 6 + k)):
            d.box("m2", hx - 175, 300, hx + 175, 1300)
            d.cuts("via1", hx - 75, 400, hx + 75, 1200, 150, 170)
            riser(hx, 1300, tracks[t], t, w=350)
        # b_k: B_k's output line down to track 3+k, then right
        xo_b = inv[2 * k + 1][1]
        riser(xo_b, yp + DRV_WP - 100, tracks[3 + k], 3 + k)
        track(3 + k, xo_b, xa)
        # g_k line: from the top row down to track 6+k
        riser(x_g[k], top_y, tracks[6 + k], 6 + k, w=500)
        track(6 + k, x_g[k], xb)
        # bb_k: A_k's output line down to track k; the bb_k line up the left channel
        xi_a, xo_a = inv[2 * k]
        xi_b = inv[2 * k + 1][0]
        riser(xo_a, yp + DRV_WP - 100, tracks[k], k)
        d.box("m2", xo_a - 130, y1 + 140, xi_b + 160, y1 + 460)     # A_k out -> B_k in
        last_row = max(r for r in range(nunits) if bit_of_row[r] == k)
        riser(x_bb[k], last_row * ROW_PITCH + ymid + 2 * 1200, tracks[k], k, w=500)
        track(k, x_bb[k], xo_a)
        # tune_k pin: A_k's input line down to the bottom edge
        d.box("m2", xi_a - 130, y_bot, xi_a + 130, y1 + 140)
        d.pin("m2", xi_a - 130, y_bot, xi_a + 130, y_bot + 500, "tune%d" % k)
    last = x_feed + 3 * FEED_SEG * feed_pitch - feed_pitch
    res_field(d, x_feed, 0, last + RES_W, f0[3])

    # ports
    d.pin("m5", tank[0], tank[3] - 2000, tank[2], tank[3], "tank")
    d.pin("m4", x_spine, y_bot, x_spine + spine_w, y_bot + 1000, "vss")
    # vdd: the drivers' n-tap rail on left in met1 (under the bb lines) to a met1-met5 pad
    # below the hold resistors, where the core's vdd sheet reaches it
    yr1, yr2 = yp + DRV_WP + 300, yp + DRV_WP + 710
    d.box("m1", BANK_VDD_X - 1500, yr1, xd - 200, yr2)
    d.stack(BANK_VDD_X - 1500, yr2 - 3000, BANK_VDD_X + 1500, yr2, "m1", "m5")
    d.pin("m5", BANK_VDD_X - 1500, yr2 - 3000, BANK_VDD_X + 1500, yr2, "vdd")
    d.dk_area_um2 = dk_area / 1e6 / nunits
    return d


# ---- the cascode -----------------------------------------------------------------------------
def draw_cascode(ly):
    """lna_cascode: ports g s tank vg vcas vdd vss (spice/lna_cascode.spice). M1 on top with g
    and s leaving at the top edge; the two cascodes under it on d1; tank and vdd leave at the
    bottom; the vcas bypass MIM on the right; the gate feed resistor along the bottom."""
    d = Draw(ly, "lna_cascode")
    m1w = 290 + M1_NF * (CAS_L + 330)
    top_edge = M1_WF + 2000
    # M1, gate bars at both ends (3.3 ohm of finger poly against 13.4 at one end)
    # drains' met1 on the lower half only, under the d1 strap: the upper half's met1 added
    # about 13 fF between d1 and s (extracted), the li1 it leaves costs about 3 ohm at d1
    m1 = mos(d, 0, 0, "nfet_lvt", M1_NF, M1_WF, CAS_L, bars=("bottom", "top"),
             drain_m1=(0.0, 0.5))
    xg1, xg2 = -2600, -600                       # g column left of M1
    bx2 = max(m1["bars"]["top"][2], m1["bars"]["bottom"][2])
    for (y1, y2) in ((M1_WF + 185, M1_WF + 785), (-785, -185)):   # 0.6 um met1 + met2 bars
        d.box("m1", xg1, y1, bx2, y2)
        d.box("m2", xg1, y1, bx2, y2)
        d.cuts("via1", xg2 + 85, y1 + 85, bx2 - 85, y2 - 85, 150, 170)
    # s: met2 over M1's upper half (sources), via2/via3 to met4 that runs to the top edge
    ys1, ys2 = M1_WF // 2 + 200, M1_WF - 400
    yd1, yd2 = 400, M1_WF // 2 - 200
    for i, x in enumerate(m1["sd"]):
        ya, yb = (ys1, ys2) if i % 2 == 0 else (yd1, yd2)
        d.cuts("via1", x - 75, ya + 85, x + 75, yb - 85, 150, 170)
    sx1, sx2 = 15, m1w - 15
    d.box("m2", sx1, ys1, sx2, ys2)
    d.box("m3", sx1, ys1, sx2, ys2)
    d.cuts("via2", sx1 + 85, ys1 + 85, sx2 - 85, ys2 - 85, 200, 200)
    d.cuts("via3", sx1 + 90, ys1 + 90, sx2 - 90, ys2 - 90, 200, 200)
    s_lead = d.box("m4", sx1, ys1, sx2, top_edge)
    strap("lna_cascode", "s", "met4 (met2+met3 under its lower 1.9 um)", sx2 - sx1,
          top_edge - ys1, "over M1's source half to the top edge (port s)")
    # d1: met2 over M1's lower half (drains), via2 to met3 that runs down to the cascodes
    d.box("m2", sx1, yd1, sx2, yd2)
    d.cuts("via2", sx1 + 85, yd1 + 85, sx2 - 85, yd2 - 85, 200, 200)
    # cascodes: tops 1.8 um under M1; sources (upper half) on d1, drains (lower half) out
    yct = -1800
    m2 = mos(d, 1000, yct - M2_WF, "nfet_lvt", M2_NF, M2_WF, CAS_L, bars=("bottom",))
    m3 = mos(d, 4000, yct - M3_WF, "nfet_lvt", M3_NF, M3_WF, CAS_L, bars=("bottom",))
    c_s = (yct - 1300, yct - 150)
    leads = {}
    for name, m in (("tank", m2), ("vdd", m3)):
        x1, x2 = m["diff"][0] + 15, m["diff"][2] - 15
        c_d = (m["diff"][1] + 150, yct - 1700)   # 0.4 um under the wide d1 met3
        for i, x in enumerate(m["sd"]):
            ya, yb = c_s if i % 2 == 0 else c_d
            d.cuts("via1", x - 75, ya + 85, x + 75, yb - 85, 150, 170)
        d.box("m2", x1, c_s[0], x2, c_s[1])
        d.cuts("via2", x1 + 85, c_s[0] + 85, x2 - 85, c_s[1] - 85, 200, 200)
        d.box("m2", x1, c_d[0], x2, c_d[1])
        d.cuts("via2", x1 + 85, c_d[0] + 85, x2 - 85, c_d[1] - 85, 200, 200)
        leads[name] = (x1, x2, c_d[1])
    d.box("m3", sx1, yd1, sx2, yd2)
    d.box("m3", m2["diff"][0], c_s[0], m3["diff"][2], yd2)         # d1
    y_lead = -6700
    x1, x2, yt_ = leads["tank"]
    d.box("m3", x1, y_lead, x2, yt_)
    strap("lna_cascode", "tank", "met3, then met3-met5 stack", x2 - x1, yt_ - y_lead,
          "M2's drain strap down to the tank port")
    d.stack(x1, y_lead, x2, y_lead + 2200, "m3", "m5")
    d.tank_foot = (x1, y_lead, x2, y_lead + 2200)   # where the bank's tank strap lands
    # tank on up to the top edge beside s: met5 right under the vcas tongue, up a 4 um channel
    # between M1's tap and the bypass MIM (over its vss plate, clear of its met4 top plate)
    xt1, xt2 = TANK_CH
    d.box("m5", x1, y_lead, xt2, y_lead + 2200)
    d.box("m5", xt1, y_lead, xt2, top_edge)
    strap("lna_cascode", "tank", "met5", xt2 - xt1, top_edge - y_lead,
          "from M2's drain stack to the top edge, in a channel beside s")
    x1, x2, yt_ = leads["vdd"]
    y_bot = CV_Y - 200
    d.box("m3", x1, y_bot, x2, yt_)
    vdd_pin = (x1, y_bot, x2, y_bot + 1000)
    strap("lna_cascode", "vdd", "met3", x2 - x1, yt_ - y_bot,
          "M3's drain strap down to the bottom edge (port vdd)")
    # vcas: both gate bars down to a 0.8 um met1 line, on to the bypass MIM's met4 tongue
    yv1, yv2 = -6500, -5700
    for m in (m2, m3):
        b = m["bars"]["bottom"]
        d.box("m1", b[0], yv1, b[2], b[3])
    cv_x, cv_y = CV_X, CV_Y                       # capm of the vcas bypass
    tx1 = m1w + 500                               # M1's tap, 0.5 um from the wide s, d1 met3
    xl1, xl2 = 17000, 18400                       # vcas landing, 2.8 um from capm
    d.box("m1", m2["bars"]["bottom"][0], yv1, xl2, yv2)
    d.stack(xl1, yv1, xl2, -4300, "m1", "m4")
    cvtop = mim(d, cv_x, cv_y, CV_W, via4=False, v3space=1000)
    # vss bottom plate, widened left over M1's tap at its full height: a met3 branch off the plate
    # beside capm fails Magic's capm.11 (1.34 um to unrelated met3) at the branch's corner
    d.box("m3", tx1, cv_y - 200, cv_x + CV_W + 200, cv_y + CV_W + 200)
    d.box("m4", xl1, -5700, cvtop[0] + 10, -4300)                              # tongue
    # substrate taps (vss): right of M1 (tied up to the bypass MIM's bottom plate) and right
    # of the cascodes, joined by a met1 line under M1's bottom gate bar
    tap(d, tx1, -1700, tx1 + 410, M1_WF + 1200, "p")
    d.stack(tx1, -1700, tx1 + 410, M1_WF + 1200, "m1", "m3")
    ctx = m3["diff"][2] + 300
    tap(d, ctx, yct - M3_WF, ctx + 410, yct, "p")
    d.box("m1", ctx, -1700, tx1 + 410, -1400)
    d.box("m1", ctx, -1700, ctx + 410, yct)
    # RG: vg -> g, RG_SEG vertical strips left of the g column, both ends at the top; g joins
    # the column there, vg runs down the left edge in met3
    rx = xg1 - 1000 - (RG_SEG - 1) * 1200 - RES_W
    span = int(round(RG_L / RG_SEG * 1000)) + 4160
    a, b, field = res_chain(d, rx, 3130 - span, RG_L, RG_SEG, vertical=True, ends=1)
    res_field(d, *field)
    d.box("m1", b[0], b[1], xg1, b[3])               # RG's g end to the g column
    d.box("m1", xg1, -785, xg2, M1_WF + 1200)        # g column, met1 and met2
    strap("lna_cascode", "g", "met1+met2", 600, bx2 - xg2,
          "two gate bars (both ends of M1's 40 fingers), each fed from the g column's end")
    strap("lna_cascode", "g", "met1+met2", xg2 - xg1, M1_WF + 1200 - (-785),
          "g column joining the bars; port g on a met2-met5 stack at its top, 2 x 2 um")
    d.box("m2", xg1, -785, xg2, M1_WF + 1200)
    d.cuts("via1", xg1 + 85, 0, xg2 - 85, M1_WF + 1115, 150, 170)
    d.stack(xg1, M1_WF - 800, xg2, M1_WF + 1200, "m2", "m5")
    d.box("m5", xg1, M1_WF - 800, xg2, top_edge)
    va = pad(d, (a[0] + a[2]) // 2, (a[1] + a[3]) // 2, "m1", "m3", 600, 1000)
    d.box("m3", va[0], y_bot, va[2], va[3])

    d.pin("m5", xg1, top_edge - 1000, xg2, top_edge, "g")
    d.pin("m4", s_lead[0], top_edge - 1000, s_lead[2], top_edge, "s")
    d.pin("m5", xt1, top_edge - 1000, xt2, top_edge, "tank")
    d.pin("m3", *vdd_pin, "vdd")
    d.pin("m3", va[0], y_bot, va[2], y_bot + 1000, "vg")
    d.pin("m4", xl1, -5700, xl2, -4300, "vcas")
    d.pin("m3", cv_x + CV_W - 1000, cv_y - 200, cv_x + CV_W + 200, cv_y + 1000, "vss")
    d.bottom = y_bot
    d.top = top_edge
    return d


# ---- the s2d stage ---------------------------------------------------------------------------
def runs(seq):
    """Consecutive equal items as (item, count)."""
    out = []
    for c in seq:
        if out and out[-1][0] == c:
            out[-1][1] += 1
        else:
            out.append([c, 1])
    return out


def dummy(side):
    return ("dummy", side, ["dummy", "dummy"])


def tie_dummies(d, isl, x_to, ya, yb):
    """met1 from each dummy island's strips to x_to (a tap's met1) over [ya, yb]."""
    for m in isl:
        if m["gate"] == "dummy":
            d.box("m1", min(x_to, m["sd"][0] - 130), ya, max(x_to, m["sd"][-1] + 130), yb)


def bus_pad(d, x, bus, hi, away):
    """A via stack at x from a met1 gate bus (0.23 um tall) up to metal hi; its met1 grows by
    0.1 um away from the row only (away = +1: up, -1: down), the metals above by 0.37 um."""
    m1 = (x - 300, bus[1], x + 300, bus[3] + 100) if away > 0 else (x - 300, bus[1] - 100, x + 300, bus[3])
    up = (x - 300, bus[1], x + 300, bus[1] + 600) if away > 0 else (x - 300, bus[3] - 600, x + 300, bus[3])
    d.box("m1", *m1)
    d.box("m2", *up)
    d.cuts("via1", m1[0] + 85, m1[1] + 85, m1[2] - 85, m1[3] - 85, 150, 170)
    if hi in ("m3", "m4"):
        d.box("m3", *up)
        d.cuts("via2", up[0] + 85, up[1] + 85, up[2] - 85, up[3] - 85, 200, 200)
    return up


def to_tap(d, isl, strips, y):
    """met1 from a row's vss strips down to the tap strip 0.69-1.1 um under it; a dummy island
    in one piece (two strips' legs would leave a hole under Magic's and KLayout's m1.7)."""
    for m in isl:
        if m["gate"] == "dummy":
            d.box("m1", m["sd"][0] - 130, y - 1100, m["sd"][-1] + 130, y)
    for x, n in strips:
        if n == "vss":
            d.box("m1", x - 130, y - 1100, x + 130, y)


def pad(d, x, y, lo, hi, w=400, h=400):
    """A via stack from metal lo to hi centred at (x, y); returns its box."""
    x1, y1 = g5(x - w // 2), g5(y - h // 2)
    d.stack(x1, y1, x1 + w, y1 + h, lo, hi)
    return (x1, y1, x1 + w, y1 + h)


def draw_s2d(ly):
    """lna_s2d: ports tank outp outn vcm vtail vtailc vsf vdd vss (spice/lna_s2d.spice).
    Left: the coupling MIMs (XCC2 over XCC1) and the gate resistors. Middle column, top down:
    loads, the pair (ABBA, dummies at both ends), degeneration, tail cascode, tail. Right
    column: the followers (ABBA) over the sinks (ABBA over four rows, dummies at the ends).
    Substrate taps under every row and at the columns' ends keep each n diffusion within
    Magic's 15 um of a tap (LU.2)."""
    d = Draw(ly, "lna_s2d")
    XP = 25500                  # pair column's left tap
    y_p = 30600                 # pair and follower rows' diffusion bottom
    y_c = 13000                 # tail cascode's diffusion bottom
    y_mt = [3700 + 4900 * r for r in range(MT_ROWS)]
    y_rs = 24000                # degeneration strips' poly bottom
    y_rl = y_p + 6100           # load strips' poly bottom
    y_rf = y_rl + int(RL_L * 1000) + 4160 + 900     # filter strips' poly bottom (vl under, vdd over)
    rf_span = int(RF_L * 1000) + 4160
    vdd_rail = (y_rf + rf_span + 900, y_rf + rf_span + 2900)
    vss_rail = (0, 2000)
    rl_span, rs_span = int(RL_L * 1000) + 4160, int(RS_L * 1000) + 4160

    # ---- column widths: the widest row of each column
    x0 = XP + 810
    pair_units = [1] + [2 * k for _, k in runs(abba(PAIR_NF // 2, PAIR_NF // 2))] + [1]
    mt_w = row_w([1, MT_NF // MT_ROWS, 1], MT_L)
    x_end = x0 + max(row_w(pair_units, PAIR_L), mt_w)
    x_rt = x_end + 400                  # right tap column of the pair column
    x_d1r, x_d2r = x_rt + 1100, x_rt + 2100
    XF = x_d2r + 1300                   # follower column's left tap
    xf0 = XF + 810
    fol_units = [1] + [2 * k for _, k in runs(abba(MF_NF // 2, MF_NF // 2))] + [1]
    per = MS_NF // 2                    # sink units (2 fingers) a device
    odd = MS_NF % 2                     # an odd count: one more finger of A (row 0), of B (row 1)
    n_r = [2 * per // MS_ROWS + (1 if r < 2 * per % MS_ROWS else 0) for r in range(MS_ROWS)]
    xf_end = xf0 + max(row_w(fol_units, MF_L), row_w([1, 2 * max(n_r) + odd, 1], MS_L))
    xf_rt = xf_end + 400
    x_op, x_on = xf_rt + 1100, xf_rt + 2300      # output risers
    x_right = x_on + 1300

    def taps_col(xl, xr, rows_y):
        """tap columns at xl and xr from the vss rail up, strips between them under each row"""
        top = max(rows_y) + 410
        tap(d, xl, vss_rail[1], xl + 410, top, "p")
        tap(d, xr, vss_rail[1], xr + 410, top, "p")
        for y in rows_y:
            tap(d, xl + 410, y, xr, y + 410, "p", ends=250)

    # ---- pair: 2-finger units in ABBA, runs of equal units as islands
    nets = {"A": ("g1", "bottom", "s1", "d1"), "B": ("g2", "top", "s2", "d2")}
    spec = [dummy("top")]
    for c, k in runs(abba(PAIR_NF // 2, PAIR_NF // 2)):
        g, side, sn, dn = nets[c]
        spec.append((g, side, [sn, dn] * k + [sn]))
    spec.append(dummy("top"))
    pair, pst = mos_row(d, x0, y_p, "nfet_lvt", PAIR_WF, PAIR_L, spec)
    xc = g5((x0 + pair[-1]["diff"][2]) // 2)
    tie_dummies(d, pair[:1], XP, y_p, y_p + PAIR_WF)
    tie_dummies(d, pair[-1:], x_rt + 410, y_p, y_p + PAIR_WF)
    band = {"d1": (4100, 4700), "d2": (2900, 3500), "s1": (1500, 2100), "s2": (300, 900)}
    for n, (a, b) in band.items():
        xb = {"d1": x_d1r + 300, "d2": x_d2r + 300}.get(n)
        sd_band(d, pst, n, y_p + a, y_p + b, xb=xb)
    gb1 = gate_bus(d, pair, "g1")
    gb2 = gate_bus(d, pair, "g2")
    # loads over the pair, degeneration under it: matched strips side by side, mirror images
    x_r1, x_r2 = xc - 500 - RL_W, xc + 500
    rl = [res_strip(d, x, y_rl, RL_L, vertical=True, w=RL_W) for x in (x_r1, x_r2)]
    rs = [res_strip(d, x, y_rs, RS_L, vertical=True, w=RS_W) for x in (x_r1, x_r2)]
    xr = [x_r1 + RL_W // 2, x_r2 + RL_W // 2]       # riser x: d1, s1 left; d2, s2 right
    for i, (dn, sn) in enumerate((("d1", "s1"), ("d2", "s2"))):
        a, b = band[dn]
        h = rl[i][0]
        pad(d, xr[i], y_p + (a + b) // 2, "m2", "m3", 600, b - a)
        hp = pad(d, xr[i], (h[1] + h[3]) // 2, "m1", "m3", 1000, 1000)
        d.box("m3", xr[i] - 300, y_p + a, xr[i] + 300, hp[3])

        a, b = band[sn]
        h = rs[i][1]
        pad(d, xr[i], y_p + (a + b) // 2, "m2", "m3", 600, b - a)
        hp = pad(d, xr[i], (h[1] + h[3]) // 2, "m1", "m3", 1000, 1000)
        d.box("m3", xr[i] - 300, hp[1], xr[i] + 300, y_p + b)
    # vl: the loads' top heads and the filter strips' bottom heads in one met1 bar; the filter's
    # top heads to the vdd rail; a met1-met5 stack at the bar's left end for XCF in the core
    xf_ = [xc - (RF_N * RF_W + (RF_N - 1) * 1000) // 2 + i * (RF_W + 1000) for i in range(RF_N)]
    rf = [res_strip(d, x, y_rf, RF_L, vertical=True, w=RF_W) for x in xf_]
    res_field(d, min(xf_ + [x_r1]), y_rl, max(xf_ + [x_r2]) + RF_W, y_rf + rf_span)  # loads too
    vlx1, vlx2 = min(xf_ + [x_r1]), max(xf_ + [x_r2]) + RF_W
    vl = d.box("m1", vlx1, rl[0][1][1], vlx2, rf[0][0][3])
    for h in rf:
        d.box("m1", h[1][0], h[1][1], h[1][2], vdd_rail[0] + 100)
    d.stack(vlx1, vl[1], vlx1 + 2000, vl[3], "m1", "m5")
    d.vl = (vlx1, vl[1], vlx1 + 2000, vl[3])
    d.vdd_rail = vdd_rail
    # t: both degeneration strips' bottom heads, joined in met1
    t0, t1 = rs[0][0], rs[1][0]
    d.box("m1", t0[0], t0[1], t1[2], t0[3])
    # neutraliser resistor left of XRS1, level with the t heads
    rn_x = x_r1 - 600 - (int(RN_L * 1000) + 4160)
    rn = res_strip(d, rn_x, t0[1] + 200, RN_L, w=RN_W)
    d.box("m1", rn[1][0], rn[1][1], t0[0] + 100, rn[1][3])
    res_field(d, rn_x, y_rs, x_r2 + RS_W, y_rs + rs_span)
    d.box("psdm", rn_x - 300, y_rs + rs_span, x_r2 + RS_W + 300, y_p - 1300)   # one psdm to the tap

    # ---- tail cascode: S = m, D = t, gate vtailc (bar at the bottom); taps either side
    wc = 290 + MTC_NF * (MTC_L + 330)
    mtc = mos(d, xc - wc // 2, y_c, "nfet_lvt", MTC_NF, MTC_WF, MTC_L, bars=("bottom",))
    for xt_ in (xc - wc // 2 - 910, xc + wc // 2 + 500):
        tap(d, xt_, y_c, xt_ + 410, y_c + MTC_WF, "p")
    cst = list(zip(mtc["sd"], ["m", "t"] * (MTC_NF // 2) + ["m"]))
    sd_band(d, cst, "t", y_c + 8500, y_c + 9500)
    bm = sd_band(d, cst, "m", y_c + 500, y_c + 1500)
    pad(d, xc, y_c + 9000, "m2", "m3", 600, 1000)
    tp = pad(d, xc, (t0[1] + t0[3]) // 2, "m1", "m3", 800, 1000)
    d.box("m3", xc - 300, y_c + 9000, xc + 300, tp[3])
    # ---- tail: MT_ROWS rows, S = vss (met1 down to the tap under each row), D = m, gate vtail
    units = MT_NF // 2 // MT_ROWS
    mt_rows = []
    for y in y_mt:
        isl, st = mos_row(d, x0, y, "nfet_lvt", MT_WF, MT_L,
                          [dummy("bottom"), ("vtail", "top", ["vss", "m"] * units + ["vss"]),
                           dummy("bottom")])
        to_tap(d, isl, st, y)
        mt_rows.append((isl, st, y))
        sd_band(d, st, "m", y + 1200, y + 1800)
    taps_col(XP, x_rt, [y - 1100 for y in y_mt] + [y_p - 1300])
    # m risers: the cascode's sources down to every tail row's drain band
    for x in (bm[0] + 400, bm[2] - 400):
        pad(d, x, y_c + 1000, "m2", "m3", 600, 1000)
        for isl, st, y in mt_rows:
            pad(d, x, y + 1500, "m2", "m3", 600, 600)
        d.box("m3", x - 300, y_mt[0] + 1200, x + 300, y_c + 1500)
    # vtail: every row's bus, a riser at its left end, down to the bottom edge
    x_vt = mt_rows[0][0][1]["bars"]["top"][0] + 300
    for isl, st, y in mt_rows:
        bus_pad(d, x_vt, gate_bus(d, isl, "vtail"), "m3", +1)
    d.box("m3", x_vt - 300, 0, x_vt + 300, y_mt[-1] + MT_WF + 785)
    # vtailc: the cascode's bar on left to a riser down to the bottom edge
    x_vc = x_vt + 1400
    b = d.box("m1", x_vc - 300, mtc["bars"]["bottom"][1], mtc["bars"]["bottom"][2],
              mtc["bars"]["bottom"][3])
    up = bus_pad(d, x_vc, b, "m3", -1)
    d.box("m3", x_vc - 300, 0, x_vc + 300, up[3])
    # supply rails: met1 + met2 (met3 too at vdd, which joins XCC2's plate)
    d.stack(300, vss_rail[0], x_right, vss_rail[1], "m1", "m2")
    # (met1 starts right of XRB2's top joint, which the rail's met2 and met3 pass over)
    d.stack(24500, vdd_rail[0], x_right, vdd_rail[1], "m1", "m3")
    d.box("m2", 20900, vdd_rail[0], 24600, vdd_rail[1])
    d.box("m3", 20900, vdd_rail[0], 24600, vdd_rail[1])

    # ---- followers: 2-finger units D S D (D = vdd), ABBA; A = XMF1 (gate d2, outp)
    fnets = {"A": ("d2", "top", "outp"), "B": ("d1", "bottom", "outn")}
    spec = [dummy("bottom")]
    for c, k in runs(abba(MF_NF // 2, MF_NF // 2)):
        g, side, on = fnets[c]
        spec.append((g, side, ["vdd", on] * k + ["vdd"]))
    spec.append(dummy("bottom"))
    fol, fst = mos_row(d, xf0, y_p, "nfet", MF_WF, MF_L, spec)
    tie_dummies(d, fol[:1], XF, y_p, y_p + MF_WF)
    tie_dummies(d, fol[-1:], xf_rt + 410, y_p, y_p + MF_WF)
    fb = {"vdd": (4100, 4700), "outp": (2300, 2900), "outn": (500, 1100)}
    for n, (a, b) in fb.items():
        xb = {"outp": x_op + 300, "outn": x_on + 300}.get(n)
        sd_band(d, fst, n, y_p + a, y_p + b, xb=xb)
    fa = gate_bus(d, fol, "d2")
    fbb = gate_bus(d, fol, "d1")
    # the pair's drains up / down to the followers' gate buses, met2 across the dummy and tap
    for xr_, bus, band_, away in ((x_d2r, fa, band["d2"], +1), (x_d1r, fbb, band["d1"], -1)):
        up = bus_pad(d, bus[0] + 300, bus, "m2", away)
        pad(d, xr_, y_p + (band_[0] + band_[1]) // 2, "m2", "m3", 600, 600)
        pad(d, xr_, (up[1] + up[3]) // 2, "m2", "m3", 600, 600)
        d.box("m3", xr_ - 300, min(up[1], y_p + band_[0]), xr_ + 300, max(up[3], y_p + band_[1]))
        d.box("m2", xr_ - 300, up[1], bus[0] + 600, up[3])
    # vdd: risers from the drain band up to the rail
    for x in range(xf0 + 2000, xf_end - 1000, 8000):
        pad(d, x, y_p + 4400, "m2", "m3", 600, 600)
        d.box("m3", x - 300, y_p + 4100, x + 300, vdd_rail[0] + 200)

    # ---- sinks: rows of one island, S = vss, D = outp (A) / outn (B) in ABBA, gate vsf
    a_r = [(n + (1 if r % 2 == 0 else 0)) // 2 for r, n in enumerate(n_r)]
    a_r[-1] += per - sum(a_r)
    y_ms = [y_p - 5000 - 4900 * (MS_ROWS - 1 - r) for r in range(MS_ROWS)]
    ms_rows = []
    for r, y in enumerate(y_ms):
        seq = abba(a_r[r], n_r[r] - a_r[r], "A" if r % 2 == 0 else "B")
        snets = ["vss"]
        for c in seq:
            snets += ["outp" if c == "A" else "outn", "vss"]
        if odd and r < 2:
            snets += ["outp" if r == 0 else "outn"]
        isl, st = mos_row(d, xf0, y, "nfet_lvt", MS_WF, MS_L,
                          [dummy("bottom"), ("vsf", "top", snets), dummy("bottom")])
        to_tap(d, isl, st, y)
        sd_band(d, st, "outp", y + 300, y + 1000, xb=x_op + 300)
        sd_band(d, st, "outn", y + 1900, y + 2600, xb=x_on + 300)
        pad(d, x_op, y + 650, "m2", "m3", 600, 700)
        pad(d, x_on, y + 2250, "m2", "m3", 600, 700)
        ms_rows.append((isl, st, y))
    taps_col(XF, xf_rt, [y - 1100 for y in y_ms] + [y_p - 1300])
    pad(d, x_op, y_p + 2600, "m2", "m3", 600, 600)
    pad(d, x_on, y_p + 800, "m2", "m3", 600, 600)
    for x, top in ((x_op, y_p + 2900), (x_on, y_p + 1100)):
        d.box("m3", x - 300, 0, x + 300, top)
    # vsf: the rows' buses, a riser at their left ends, down to the bottom edge
    x_sf = ms_rows[0][0][1]["bars"]["top"][0] + 300
    for isl, st, y in ms_rows:
        bus_pad(d, x_sf, gate_bus(d, isl, "vsf"), "m3", +1)
    d.box("m3", x_sf - 300, 0, x_sf + 300, y_ms[-1] + MS_WF + 785)

    # ---- coupling MIMs: XCC1 (top plate tank, plate g1) under XCC2 (top plate g2, plate vdd)
    c1, c1top, c1pl = mim_plate(d, 500, y_p - 1400 - CC_W, CC_W, ext=(0, 0, 1000, 1200),
                                via4=True)
    c2, c2top, c2pl = mim_plate(d, 500, y_p + 1400, CC_W, ext=(0, 0, 1000, 0))
    d.box("m5", c1top[0], c1top[1], c1top[2], c1top[3])
    y_g1 = y_p - 350                   # g1 wire (met2), level with the pair's bottom bus
    y_g2 = y_p + PAIR_WF + 300         # g2 wire (met2), level with its top bus
    cn_x = XP + 5500                   # neutraliser MIM
    xt = cn_x + CN_W - 800             # its top plate's tongue up to the g1 wire
    pad(d, 21200, y_g1, "m2", "m3", 600, 500)
    d.box("m2", 21000, y_g1 - 250, xt + 300, y_g1 + 250)
    bus_pad(d, gb1[0] + 300, gb1, "m2", -1)
    # XCC2's top plate: a met4 tongue right, over the gate resistors, down to met2
    d.box("m4", c2top[2] - 10, y_g2 - 300, 25000, y_g2 + 300)
    pad(d, 24700, y_g2, "m2", "m4", 600, 600)
    bus_pad(d, gb2[0] + 300, gb2, "m2", +1)
    # gate resistors: two strips each, XRB1 low (ends up), XRB2 high (ends down), vcm between
    a1, b1, f1 = res_chain(d, 22400, 9000, RB_L, RB_SEG, vertical=True, ends=1)
    a2, b2, f2 = res_chain(d, 22400, y_p + 6800, RB_L, RB_SEG, vertical=True, ends=0)
    res_field(d, *f1)
    res_field(d, *f2)
    pa1 = pad(d, (a1[0] + a1[2]) // 2, (a1[1] + a1[3]) // 2, "m1", "m3", 600, 1000)
    pa2 = pad(d, (a2[0] + a2[2]) // 2, (a2[1] + a2[3]) // 2, "m1", "m3", 600, 1000)
    d.box("m3", pa1[0], 0, pa1[2], pa2[3])                                 # vcm
    pb1 = pad(d, (b1[0] + b1[2]) // 2, (b1[1] + b1[3]) // 2, "m1", "m2", 600, 1000)
    d.box("m2", pb1[0], pb1[1], pb1[2], y_g1 + 250)                        # g1
    pb2 = pad(d, (b2[0] + b2[2]) // 2, (b2[1] + b2[3]) // 2, "m1", "m2", 600, 1000)
    d.box("m2", pb2[0], y_g2 - 250, pb2[2], pb2[3])                        # g2
    d.box("m2", pb2[0], y_g2 - 250, gb2[0] + 600, y_g2 + 250)
    # neutraliser MIM: top plate g1 (met4 up to the g1 wire), plate xn up to XRN's head
    cn, cntop, cnpl = mim_plate(d, cn_x, 15000, CN_W)
    xnh = rn[0]
    hp = pad(d, (xnh[0] + xnh[2]) // 2, (xnh[1] + xnh[3]) // 2, "m1", "m3", 1000, 800)
    d.box("m3", cnpl[0], cnpl[3] - 10, cnpl[0] + 1200, hp[3])
    d.box("m3", cnpl[0], hp[1], hp[2], hp[3])
    d.box("m4", xt - 300, cntop[1], xt + 300, y_g1 + 300)
    pad(d, xt, y_g1, "m2", "m4", 600, 600)

    # ---- ports
    pin_h = 1000
    d.pin("m5", c1top[0], c1top[1], c1top[0] + 2000, c1top[1] + 2000, "tank")
    d.pin("m3", x_op - 300, 0, x_op + 300, pin_h, "outp")
    d.pin("m3", x_on - 300, 0, x_on + 300, pin_h, "outn")
    d.pin("m3", pa1[0], 0, pa1[2], pin_h, "vcm")
    d.pin("m3", x_vt - 300, 0, x_vt + 300, pin_h, "vtail")
    d.pin("m3", x_vc - 300, 0, x_vc + 300, pin_h, "vtailc")
    d.pin("m3", x_sf - 300, 0, x_sf + 300, pin_h, "vsf")
    d.pin("m3", x_right - 2000, vdd_rail[0], x_right, vdd_rail[1], "vdd")
    d.pin("m2", x_right - 2000, vss_rail[0], x_right, vss_rail[1], "vss")
    return d


# ---- the bias ----------------------------------------------------------------------------------
class Channel:
    """Horizontal met4 tracks, one a net, fed by vertical met3 risers (via3 at the track). A net
    fed from both sides has a lower track for the risers from below and an upper one for those
    from above, joined at the left end: so a riser from below always ends under every riser
    from above. A riser closer than 0.3 um to another net's riser is refused."""

    def __init__(self, d, order, y0, split, x_join, pitch=1000):
        self.d = d
        self.y = {n: y0 + i * pitch for i, n in enumerate(order)}
        self.xs = {n: [] for n in order}
        self.split, self.x_join = split, x_join
        self.risers = []
        self.side = "b"

    def key(self, net):
        return net + "." + self.side if net in self.split else net

    def riser(self, x, y_from, net, w=600):
        net = self.key(net)
        yt = self.y[net]
        box = (x - w // 2, min(y_from, yt - 300), x + w // 2, max(y_from, yt + 300))
        for b, n in self.risers:
            if n != net and box[0] < b[2] + 300 and b[0] < box[2] + 300 and \
                    box[1] < b[3] + 300 and b[1] < box[3] + 300:
                raise ValueError("risers of %s %s and %s %s too close" % (net, box, n, b))
        self.risers.append((box, net))
        self.d.box("m3", *box)
        self.d.cuts("via3", x - 100, yt - 100, x + 100, yt + 100, 200, 200)
        self.xs[net].append(x)

    def draw(self, to_left=()):
        """The tracks, from their first to their last riser (to x = 0 for the nets in
        to_left), split nets joined in met3 at x_join[net]; returns the boxes by net."""
        for n in self.split:
            xj = self.x_join[n]
            yb, yt = self.y[n + ".b"], self.y[n + ".t"]
            self.d.box("m3", xj - 300, yb - 300, xj + 300, yt + 300)
            for y in (yb, yt):
                self.d.cuts("via3", xj - 100, y - 100, xj + 100, y + 100, 200, 200)
            self.xs[n + ".b"].append(xj)
            self.xs[n + ".t"].append(xj)
        out = {}
        for n, xs in self.xs.items():
            if xs:
                base = n.split(".")[0]
                x1 = 0 if (base in to_left and not n.endswith(".b")) else min(xs) - 300
                out[base if n.endswith(".t") or "." not in n else n] = self.d.box(
                    "m4", x1, self.y[n] - 250, max(xs) + 300, self.y[n] + 250)
        return out


def draw_bias(ly):
    """lna_bias: ports iref tx vg vcas vcm vtail vtailc vsf vdd vss (spice/lna_bias.spice).
    Bottom: the nmos devices and two resistors over the vss rail; middle: a channel of met4
    tracks, one a net; top: the pmos mirror row (XMPG, XMP0 halves in common centroid, XMPT,
    XMPC between, dummies at both ends) over its cascode row, and four resistors, under the
    vdd rail. Right: the six bypass MIMs in two rows on a vss plate, tongues into the channel.
    Every port is a track's left end (met4)."""
    d = Draw(ly, "lna_bias")
    split = ["pa", "vg", "vcas", "vtailc", "vtail"]          # fed from below and above
    order = (["iref", "tx", "nb", "nm0", "nm1", "vr", "vcs", "mr"] + [n + ".b" for n in split]
             + [n + ".t" for n in split] + ["pb", "vsf", "vcm"])
    ports = ("iref", "tx", "vg", "vcas", "vtailc", "vtail", "vsf", "vcm")
    y_t0 = 27000
    margin = 600 + 900 * len(split)    # the joins' column at the left
    ch = Channel(d, order, y_t0, split, {n: 600 + 900 * k for k, n in enumerate(split)})
    y_tn = y_t0 + (len(order) - 1) * 1000
    vss_rail = (0, 1500)
    band_a, band_b = (2000, 2600), (3000, 3600)
    y_n = 4600                         # nmos diffusion bottoms, resistor poly bottoms

    # ---- bottom: nmos devices, each with a left and a right riser for its S/D nets (met2
    # bands under the diffusion) and one from its gate bar
    cx = [margin]

    def ndev(islands, kind, wf, l):
        x0 = cx[0] + 1200
        isl, st = mos_row(d, x0, y_n, kind, wf, l, islands)
        xl, xr = cx[0] + 300, isl[-1]["diff"][2] + 900
        for m in isl:
            if m["gate"] == "dummy":
                d.box("m1", m["sd"][0] - 130, vss_rail[1] - 100, m["sd"][-1] + 130, y_n)
        order = []
        for x, n in st:
            if n == "vss":
                d.box("m1", x - 130, vss_rail[1] - 100, x + 130, y_n)
            elif n != "dummy" and n not in order:
                order.append(n)
        for k, n in enumerate(order):
            (b1, b2), xrr = (band_a, xl) if k == 0 else (band_b, xr)
            xs = [x for x, nn in st if nn == n]
            d.box("m2", min(xs + [xrr]) - 300, b1, max(xs + [xrr]) + 300, b2)
            for x in xs:
                d.box("m1", x - 130, b1, x + 130, y_n)
                d.cuts("via1", x - 75, b1 + 85, x + 75, b2 - 85, 150, 170)
            pad(d, xrr, (b1 + b2) // 2, "m2", "m3", 600, 600)
            ch.riser(xrr, (b1 + b2) // 2, n)
        for m in isl:
            if m["gate"] != "dummy":
                bar = m["bars"]["top"]
                xg = (bar[0] + bar[2]) // 2
                up = bus_pad(d, xg, bar, "m3", +1)
                ch.riser(xg, up[1], m["gate"])
        cx[0] = xr + 600
        return isl

    def rdev(total, seg, na, nb_, ends, y0, down=False):
        """A res_high_po chain of seg vertical strips; risers from both end heads (a vss end
        goes down to the rail in met1 instead)."""
        x0 = cx[0] + 600
        a, b, field = res_chain(d, x0, y0, total, seg, vertical=True, ends=ends)
        res_field(d, *field)
        for h, n in ((a, na), (b, nb_)):
            xh = (h[0] + h[2]) // 2
            if n == "vss":
                d.box("m1", h[0], vss_rail[1] - 100, h[2], h[3])
                continue
            pp = pad(d, xh, (h[1] + h[3]) // 2, "m1", "m3", 600, 1000)
            if n == "vdd":
                d.box("m3", pp[0], pp[1], pp[2], y_vdd[1])
                d.cuts("via2", pp[0] + 85, y_vdd[0] + 85, pp[2] - 85, y_vdd[1] - 85, 200, 200)
            else:
                ch.riser(xh, (pp[1] + pp[3]) // 2, n)
        cx[0] = field[2] + 900
        return field

    rdev(R_IN, 2, "iref", "nb", 1, y_n)
    ndev([("iref", "top", ["nm0", "nb"])], "nfet", BN_W, BNC_L)                 # XMN0C
    ndev([dummy("bottom"), ("nb", "top", ["nm0", "vss", "nm1"]), dummy("bottom")],
         "nfet", BN_W, BN_L)                                                     # XMN0 | XMN1
    ndev([("iref", "top", ["pa", "nm1"])], "nfet", BN_W, BNC_L)                 # XMN1C
    rdev(R_C, 4, "vss", "vcs", 0, y_n)
    ndev([("vcas", "top", ["vcs", "vcas"])], "nfet_lvt", MCD_W, 150)            # XMCD
    ndev([("tx", "top", ["vss", "vcas"])], "nfet", MTX_W, 150)                  # XMTX
    ndev([("vcas", "top", ["vr", "vg"])], "nfet_lvt", MRC_W, 150)               # XMRC
    ndev([("vg", "top", ["vss", "vr"])], "nfet_lvt", MR1_W, 150)                # XMR1
    ndev([("vtailc", "top", ["mr", "vtail"])], "nfet_lvt", MTCR_W, 150)         # XMTCR
    ndev([("vtail", "top", ["vss", "mr"])], "nfet_lvt", MTR_W, MTR_L)           # XMTR
    x_bot = cx[0]

    # ---- top: pmos mirror row (gates pb, sources vdd) over its cascode row (gates pa)
    ch.side = "t"
    y_mb = y_tn + 11300                # mirror diffusion bottoms
    y_ct = y_mb - 2000                 # cascode diffusion tops; the gap holds two met2 lines
    join = {"vg1": (y_ct + 300, y_ct + 800), "pm0": (y_ct + 1200, y_ct + 1700)}
    links = {"vg1": [], "pm0": []}
    y_vdd = (y_mb + BPG_WF + 1200, y_mb + BPG_WF + 2700)
    cols = [("vg1", BPG_WF, "vg"), ("pm0", BP0_WF, "pb"), ("vt1", BPT_WF, "vtailc"),
            ("vcas", BPC_WF, None), ("pm0", BP0_WF, "pb"), ("vg1", BPG_WF, "vg")]
    x = margin + 2400
    xd0 = x
    mos(d, x, y_mb, "pfet_lvt", 1, BPG_WF, BP_L, bars=("top",))
    dl = mos(d, x, y_ct - BPG_WF, "pfet_lvt", 1, BPG_WF, BP_L, bars=("bottom",))
    dums = [(dl, y_mb, y_ct - BPG_WF)]
    x = dl["diff"][2] + 1200
    vdd_strips = []
    for i, (dn, wf, cd) in enumerate(cols):
        mi = mos(d, x, y_mb, "pfet_lvt", 2, wf, BP_L, bars=("top",))
        x1 = mi["diff"][2]
        vdd_strips += [mi["sd"][0], mi["sd"][2]]
        xm = mi["sd"][1]
        bar = mi["bars"]["top"]
        # pb: the bar's met1 on right into the gap, a riser down from there
        d.box("m1", bar[0], bar[1], x1 + 900, bar[3])
        up = bus_pad(d, x1 + 600, (bar[0], bar[1], x1 + 900, bar[3]), "m3", +1)
        ch.riser(x1 + 600, up[3], "pb")
        if cd is None:                 # XMPC: drain down to a pad under the row, a riser
            d.box("m1", xm - 130, y_ct - 1100, xm + 130, y_mb)
            pp = pad(d, xm, y_ct - 800, "m1", "m3", 600, 600)
            ch.riser(xm, pp[1], dn)
        else:
            ci = mos(d, mi["diff"][0], y_ct - wf, "pfet_lvt", 2, wf, BP_L, bars=("bottom",))
            d.box("m1", xm - 130, y_ct, xm + 130, y_mb)                          # link
            links.setdefault(dn, []).append(xm)
            b1, b2 = y_ct - 2600, y_ct - 2000
            xl = mi["diff"][0] - 600
            d.box("m2", xl - 300, b1, ci["sd"][2] + 130, b2)
            for xs_ in (ci["sd"][0], ci["sd"][2]):
                d.cuts("via1", xs_ - 75, b1 + 85, xs_ + 75, b2 - 85, 150, 170)
            pad(d, xl, (b1 + b2) // 2, "m2", "m3", 600, 600)
            ch.riser(xl, (b1 + b2) // 2, cd)
            cbar = ci["bars"]["bottom"]
            xg = (cbar[0] + cbar[2]) // 2
            up = bus_pad(d, xg, cbar, "m3", -1)
            ch.riser(xg, up[1], "pa")
        x = x1 + (2400 if i < len(cols) - 1 else 1200)
    # the two halves of XMPG and of XMP0 share one drain node each (one node in the schematic)
    for n, (b1, b2) in join.items():
        assert len(links[n]) == 2, (n, links[n])
        d.box("m2", min(links[n]) - 130, b1, max(links[n]) + 130, b2)
        for xm in links[n]:
            d.cuts("via1", xm - 75, b1 + 85, xm + 75, b2 - 85, 150, 170)
    mos(d, x, y_mb, "pfet_lvt", 1, BPG_WF, BP_L, bars=("top",))
    dr = mos(d, x, y_ct - BPG_WF, "pfet_lvt", 1, BPG_WF, BP_L, bars=("bottom",))
    dums.append((dr, y_mb, y_ct - BPG_WF))
    xd1 = dr["diff"][2]
    # dummies: strips and gate tied in met1 to n-tap columns at both ends
    x_tl, x_tr = xd0 - 1010, xd1 + 600
    y_low = y_ct - BPG_WF - 1100
    for m, ym, yc in dums:
        xt_ = x_tl if m is dl else x_tr + 410
        d.box("m1", min(xt_, m["sd"][0] - 130), yc - 440, max(xt_, m["sd"][-1] + 130),
              ym + BPG_WF + 440)
    tap(d, x_tl, y_low, x_tl + 410, y_vdd[0], "n")
    tap(d, x_tr, y_low, x_tr + 410, y_vdd[0], "n")
    tap(d, x_tl + 410, y_vdd[0], x_tr, y_vdd[0] + 410, "n", ends=250)
    tap(d, x_tl, y_vdd[0], x_tl + 410, y_vdd[0] + 410, "n")
    tap(d, x_tr, y_vdd[0], x_tr + 410, y_vdd[0] + 410, "n")
    d.box("nwell", x_tl - 180, y_low - 180, x_tr + 590, y_vdd[0] + 590)
    d.box("psdm", xd0 - 125, y_mb - 125, xd1 + 125, y_mb + BPG_WF + 125)
    d.box("psdm", xd0 - 125, y_low + 875, xd1 + 125, y_ct + 125)
    d.box("lvtn", xd0 - 180, y_low + 820, xd1 + 180, y_mb + BPG_WF + 180)
    # vdd: a met2 band over the mirror's sources into both tap columns; the rail over the top
    vb = (y_mb + 300, y_mb + 900)
    d.box("m2", x_tl, vb[0], x_tr + 410, vb[1])
    for xs_ in vdd_strips:
        d.cuts("via1", xs_ - 75, vb[0] + 85, xs_ + 75, vb[1] - 85, 150, 170)
    for xt_ in (x_tl, x_tr):
        d.cuts("via1", xt_ + 130, vb[0] + 85, xt_ + 280, vb[1] - 85, 150, 170)
    # top resistors, ends down into the channel
    cx[0] = x_tr + 1500
    y_rt = y_tn + 1500
    rdev(R_P, 2, "pb", "pa", 0, y_rt)
    rdev(R_T, 4, "vtailc", "vtail", 0, y_rt)
    rdev(R_SF, 2, "vtail", "vsf", 0, y_rt)
    rdev(R_CM, 2, "vcm", "vdd", 0, y_rt)
    x_top = cx[0]

    # ---- bypass MIMs: a bottom row (tongues up) and a top row (tongues down) on vss plates
    xm0 = max(x_bot, x_top) + 1500
    cap_top = y_t0 - 2500              # bottom row capm tops
    cap_bot = y_tn + 2550              # top row capm bottoms
    pitch = C_B + 2000
    right = xm0 + 3 * pitch - 2000 + 200 + 2000
    for row, caps in ((0, (("vtail", C_B), ("vsf", C_B))),     # XCTC: in the core's MIM field
                      (1, (("vg", C_B), ("vcas", C_B), ("vcm", CM_W)))):
        for i, (n, w) in enumerate(caps):
            x0 = xm0 + i * pitch
            y0 = cap_top - w if row == 0 else cap_bot
            top = mim(d, x0, y0, w, via4=False, v3space=1000)
            xc_ = g5(x0 + w // 3) if row == 0 else g5(x0 + 2 * w // 3)   # stubs apart
            ch.side = "b" if row == 0 else "t"
            if row == 0:
                yp = y_t0 - 1150
                d.box("m4", xc_ - 300, top[3] - 10, xc_ + 300, yp + 600)
                pad(d, xc_, yp + 300, "m3", "m4", 600, 600)
                ch.riser(xc_, yp + 300, n)
            else:
                yp = y_tn + 550
                d.box("m4", xc_ - 300, yp, xc_ + 300, top[1] + 10)
                pad(d, xc_, yp + 300, "m3", "m4", 600, 600)
                ch.riser(xc_, yp + 300, n)
    p0 = d.box("m3", xm0 - 200, 0, right, cap_top + 200)
    p1 = d.box("m3", xm0 - 200, cap_bot - 200, right, cap_bot + C_B + 200)
    d.box("m2", right - 1800, 0, right, p1[3])
    for p_ in (p0, p1):
        d.cuts("via2", right - 1715, p_[1] + 285, right - 85, p_[3] - 285, 200, 200)
    d.cuts("via2", xm0 + 85, vss_rail[0] + 85, right - 2000, vss_rail[1] - 85, 200, 200)

    # ---- rails and taps
    tap(d, 0, 0, right, 410, "p")
    d.stack(0, vss_rail[0], right, vss_rail[1], "m1", "m2")
    d.stack(x_tl, y_vdd[0], x_top, y_vdd[1], "m1", "m2")
    d.vdd_rail_x = (x_tl, x_top)
    tracks = ch.draw(to_left=ports)
    for n in ports:
        t = tracks[n]
        d.pin("m4", 0, t[1], 1000, t[3], n)
    d.pin("m2", right - 1000, vss_rail[0], right, vss_rail[1], "vss")
    d.pin("m2", x_top - 1000, y_vdd[0], x_top, y_vdd[1], "vdd")
    return d


# ---- the core --------------------------------------------------------------------------------
def xf(tr, box):
    """A box through an instance's transformation."""
    b = tr * db.Box(*box)
    return (b.left, b.bottom, b.right, b.top)


def draw_core(ly, bank, cas, s2d, bias):
    """lna_core: ports g s tank outp outn tune2 tune1 tune0 tx iref vdd vss.
    Left: the MIM field, 8 columns of 30 um units: XCF (vl) and XCTC (vtailc) on a vss plate,
    the snubber resistors, XCSN on the snb plate, XCD on the vss plate; one met5 vdd sheet
    over XCSN and XCD. Between field and blocks a met3 vss spine from the bottom strap to the
    top edge. Right, top down: the cascode (mirrored, so tank sits beside the vdd sheet's port
    on the top edge, g and s beside it), XCT right of it, the bank, the s2d (flipped: XCC1
    faces the bank's tank), the bias (mirrored: its ports face a channel of met3 risers at
    the right edge). Between bank and s2d a gap of met4 lines (outputs, tune bits, the s2d's
    bias) and the met5 tank route."""
    d = Draw(ly, "lna_core")
    M0, M90 = db.Trans.M0, db.Trans.M90
    # ---- the field's columns (x of capm, nm) and the spine
    col = [2000, 34000] + [72000 + FIELD_PITCH * c for c in range(6)]
    fy0 = 20000
    rows = [fy0 + FIELD_PITCH * r for r in range(FIELD_ROWS)]
    f_top = rows[-1] + CD_W
    x_rs = col[1] + CD_W + 2000                   # snubber resistor column
    spine = (col[7] + CD_W + 2200, col[7] + CD_W + 5200)
    xs = spine[1]
    # ---- placement, bottom up; the right column from the spine
    hs = s2d.cell.bbox().top
    YB, YS = 6000, 80500                          # bias (mirrored), s2d (flipped)
    BY = YS + hs + 26500                          # bank: 9 met4 lines and the tank under it
    ym = BY + bank.cell.bbox().top + 3500         # met4 lines under the cascode: vdd, vg; vcas
    YC = ym - (CV_Y - 200 - 2900)                 # cascode (mirrored)
    C = xs + 66800
    BX = C - (cas.tank_foot[0] + cas.tank_foot[2]) // 2 - \
        (bank.pins["tank"][1][0] + bank.pins["tank"][1][2]) // 2
    SX, B = xs + 1800, xs + 128800
    x_right = xs + 140800
    T = {"cas": db.Trans(M90, C, YC), "bank": db.Trans(BX, BY),
         "s2d": db.Trans(M0, SX, YS + hs), "bias": db.Trans(M90, B, YB)}
    for k, c in (("cas", cas), ("bank", bank), ("s2d", s2d), ("bias", bias)):
        d.cell.insert(db.CellInstArray(c.cell.cell_index(), T[k]))

    def pin(c, k, n):
        return xf(T[k], c.pins[n][1])

    top = YC + cas.top                            # the top edge

    # ---- the MIM field
    assert 2 * FIELD_ROWS == CSN_N == CF_N + CTC_N and 4 * FIELD_ROWS == CD_N
    for c in range(8):
        for r in range(FIELD_ROWS):
            mim(d, col[c], rows[r], CD_W, via4=True, v3space=1000)
    d.box("m3", col[0] - 200, 0, x_rs + 200, f_top + 200)                      # XCF, XCTC: vss
    snb = d.box("m3", col[2] - 2000, fy0 - 200, col[3] + CD_W + 200, f_top + 200)
    d.box("m3", col[4] - 200, fy0 - 200, spine[1] - 1000, f_top + 200)           # XCD: vss
    d.box("m3", spine[0], 0, spine[1], top)                                       # spine
    d.box("m3", 0, 0, spine[1], 4000)                                             # bottom strap
    strap("lna_core", "vss", "met3", spine[1] - spine[0], top,
          "spine between the MIM field and the blocks, bottom strap to top edge")
    strap("lna_core", "vss", "met3", 4000, spine[1], "bottom strap, left edge to the spine")
    # snubber resistors: horizontal strips up the column between the plates, snb to vss
    span = int(RSN_L * 1000) + 4160
    rp = RSN_W + 1200
    for k in range(RSN_N):
        h = res_strip(d, x_rs, fy0 + k * rp, RSN_L, w=RSN_W)
        yc_ = fy0 + k * rp + RSN_W // 2
        pad(d, (h[0][0] + h[0][2]) // 2, yc_, "m1", "m3", 1800, 2000)            # vss plate
        pr = pad(d, (h[1][0] + h[1][2]) // 2, yc_, "m1", "m3", 1800, 2000)
        d.box("m3", pr[0], pr[1], snb[0] + 10, pr[3])                            # snb plate
    res_field(d, x_rs, fy0, x_rs + span, fy0 + (RSN_N - 1) * rp + RSN_W)
    # met5 over the top plates: vl (XCF), vtailc (XCTC), vdd (XCSN, XCD)
    d.box("m5", col[0], fy0, col[0] + CD_W, f_top)
    d.box("m5", col[0], rows[2], col[1] + CD_W, f_top)
    d.box("m5", col[1], fy0, col[1] + CD_W, rows[1] + CD_W)
    d.box("m5", col[2] - 200, fy0 - 200, col[7] + CD_W + 200, f_top + 200)
    strap("lna_core", "vdd", "met5", col[7] + CD_W - col[2] + 400, f_top - fy0 + 400,
          "sheet over XCSN and XCD")
    # the cascode's bypass plate (vss) onto the spine, over its plate's whole height
    cv_lo = YC + CV_Y - 200
    d.box("m3", spine[1] - 10, cv_lo, C - (CV_X + CV_W + 200) + 10, top)

    # ---- vdd: on from the sheet over the spine (above the vl crossing) and the vcas bypass to
    # the top edge; branches to the bank, the s2d and the bias
    x_vdd = C - TANK_CH[1] - 1600                 # the sheet's right edge: 1.6 um from the tank
    d.box("m5", col[7], cv_lo, x_vdd, top)
    d.box("m5", col[7] + CD_W, YS + hs, spine[1], top)
    strap("lna_core", "vdd", "met5", x_vdd - col[7], top - cv_lo,
          "over the vcas bypass to the vdd port at the top edge")
    x_br = col[7] + CD_W + 200                    # branches start at the sheet's edge
    bv = pin(bank, "bank", "vdd")
    d.box("m5", x_br, bv[1], bv[2], bv[3])
    strap("lna_core", "vdd", "met5", bv[3] - bv[1], bv[2] - x_br, "branch to the bank")
    rv = xf(T["s2d"], (20900, s2d.vdd_rail[0], 22900, s2d.vdd_rail[1]))
    d.stack(*rv, "m3", "m5")
    d.box("m5", x_br, rv[1], rv[2], rv[3])
    strap("lna_core", "vdd", "met5", rv[3] - rv[1], rv[2] - x_br, "branch to the s2d's rail")
    bvp = bias.pins["vdd"][1]
    xt_end = bias.vdd_rail_x[0]
    rb = xf(T["bias"], (xt_end, bvp[1] - 250, xt_end + 2000, bvp[3] + 250))   # met5 >= 1.6 um
    d.stack(*rb, "m2", "m5")
    d.box("m5", x_br, rb[1], rb[2], rb[3])
    strap("lna_core", "vdd", "met5", rb[3] - rb[1], rb[2] - x_br, "branch to the bias rail")
    cd = pin(cas, "cas", "vdd")
    d.box("m3", cd[0], ym, cd[2], cd[3])
    d.cuts("via3", cd[0] + 90, ym + 90, cd[2] - 90, ym + 1910, 200, 200)
    d.box("m4", spine[0], ym, cd[2], ym + 2000)
    d.cuts("via4", spine[0] + 310, ym + 310, spine[1] - 310, ym + 1690, 800, 800)
    strap("lna_core", "vdd", "met4", 2000, cd[2] - spine[0], "line to the cascode's M3 drain")

    # ---- vss: the s2d's and the bias's rails onto the spine; the bank's spine down onto the
    # s2d's rail in met5
    for r in (xf(T["s2d"], (300, 0, 2300, 2000)), xf(T["bias"], (125440, 0, 127440, 1500))):
        d.box("m2", spine[0], r[1], r[2], r[3])
        d.cuts("via2", spine[0] + 85, r[1] + 85, spine[1] - 85, r[3] - 85, 200, 200)
    sv = pin(bank, "bank", "vss")
    sr = xf(T["s2d"], (sv[0] - SX, 0, sv[2] - SX, 2000))
    d.box("m5", sv[0], sr[1], sv[2], sv[3])
    d.stack(sv[0], sr[1], sv[2], sr[3], "m2", "m5")
    strap("lna_core", "vss", "met4+met5", sv[2] - sv[0], sv[1] - sr[1],
          "the bank's spine down onto the s2d's rail")

    # ---- tank: bank top up to the cascode's foot, on right to XCT's plate; bank bottom down
    # through the gap to XCC1
    foot = xf(T["cas"], cas.tank_foot)
    bt = pin(bank, "bank", "tank")
    d.box("m5", bt[0], bt[1], bt[2], foot[3])
    strap("lna_core", "tank", "met5", bt[2] - bt[0], foot[3] - bt[1],
          "the bank's top stack up to the cascode's tank foot")
    xct0, yct0 = sv[0], foot[1] - 16000          # XCT: bottom plate tank, top plate vss
    mim(d, xct0, yct0, CT_W, via4=True)
    d.box("m3", xct0 - 3700, yct0 - 200, xct0 + CT_W + 200, yct0 + CT_W + 200)
    d.stack(xct0 - 3500, foot[1], xct0 - 1900, foot[3], "m3", "m5")
    d.box("m5", bt[0], foot[1], xct0 - 1900, foot[3])
    d.box("m5", xct0, yct0, xct0 + CT_W, yct0 + CT_W)                          # vss
    d.box("m5", sv[0], BY + bank.spine_top - 2000, sv[2], yct0 + 10)          # onto the spine
    g_y = (YS + hs + 1300, BY - 15700 - 500)      # the gap between s2d and bank
    c1 = xf(T["s2d"], (695, 9395, 20305, 29005))
    tbot = xf(T["bank"], bank.tank_bottom)
    tk = (g_y[1] - 2000, g_y[1])
    d.box("m5", tbot[0], tk[0], tbot[2], tbot[3])
    d.box("m5", c1[0], tk[0], tbot[2], tk[1])
    d.box("m5", c1[0], c1[3] - 2000, c1[0] + 5000, tk[1])
    strap("lna_core", "tank", "met5", 2000, tbot[2] - c1[0], "route in the gap to XCC1")

    # ---- vl (XCF) and vtailc (XCTC) from the field's left columns: vl in met4 down the left
    # edge, along the bottom and up beside the spine, met5 over XCC2 into the s2d's stack;
    # vtailc in met5 along the bottom to the right channel
    d.box("m5", 200, fy0, col[0], fy0 + 3000)
    d.cuts("via4", 510, fy0 + 310, 1310, fy0 + 2690, 800, 800)
    vls = xf(T["s2d"], s2d.vl)
    xv1 = spine[0] - 200                          # 1.8 um clear of the vdd sheet (met5)
    d.box("m4", 200, 200, 1600, fy0 + 2800)
    d.box("m4", 200, 200, xv1 + 1400, 1000)
    d.box("m4", xv1, 200, xv1 + 1400, vls[3])
    d.cuts("via4", xv1 + 350, vls[1] + 310, xv1 + 1150, vls[3] - 310, 800, 800)
    d.box("m5", xv1, vls[1], vls[2], vls[3])
    strap("lna_core", "vl", "met4, then met5", 1400, (spine[1] + fy0) + vls[3],
          "XCF's plate down the left edge, along the bottom, up the spine, into the s2d")
    chx = {"vcm": xs + 130800, "vtail": xs + 132300, "vtailc": xs + 133800, "vsf": xs + 135300,
           "vcas": xs + 136800, "vg": xs + 138300}
    d.box("m5", col[1], 1500, col[1] + 2000, fy0)
    d.box("m5", col[1], 1500, chx["vtailc"] + 800, 3500)
    d.stack(chx["vtailc"] - 800, 1500, chx["vtailc"] + 800, 3500, "m3", "m5")

    # ---- lines in the gap (met4), risers in the right channel (met3)
    gl = {"outp": 0, "outn": 1, "vsf": 2, "vtailc": 3, "vtail": 4, "vcm": 5,
          "tune2": 6, "tune1": 7, "tune0": 8}
    gy = {n: g_y[0] + 500 + 1000 * i for n, i in gl.items()}

    def line(y, x1, x2, w=500):
        return d.box("m4", min(x1, x2), y - w // 2, max(x1, x2), y + w // 2)

    for n in ("outp", "outn"):
        p_ = pin(s2d, "s2d", n)
        xc_ = (p_[0] + p_[2]) // 2
        d.box("m3", p_[0], p_[1], p_[2], gy[n] + 300)
        pad(d, xc_, gy[n], "m3", "m4", 600, 600)
        line(gy[n], xc_ - 300, x_right)
        d.pin("m4", x_right - 1000, gy[n] - 250, x_right, gy[n] + 250, n)
        strap("lna_core", n, "met3, then met4", 500, x_right - xc_,
              "from the sinks' riser up to its line, on to the right edge")
    for n in ("tune2", "tune1", "tune0"):
        p_ = pin(bank, "bank", n)
        xc_ = (p_[0] + p_[2]) // 2
        d.box("m2", p_[0], gy[n] - 300, p_[2], p_[3])
        pad(d, xc_, gy[n], "m2", "m4", 600, 600)
        line(gy[n], xc_ - 300, x_right)
        d.pin("m4", x_right - 1000, gy[n] - 250, x_right, gy[n] + 250, n)
    for n in ("vsf", "vtailc", "vtail", "vcm"):
        p_ = pin(s2d, "s2d", n)
        xc_ = (p_[0] + p_[2]) // 2
        d.box("m3", p_[0], p_[1], p_[2], gy[n] + 300)
        pad(d, xc_, gy[n], "m3", "m4", 600, 600)
        line(gy[n], xc_ - 300, chx[n] + 300)
    for n in ("vcm", "vtail", "vtailc", "vsf", "vcas", "vg", "iref", "tx"):
        p_ = pin(bias, "bias", n)
        yc_ = (p_[1] + p_[3]) // 2
        if n in ("iref", "tx"):
            line(yc_, p_[0], x_right)
            d.pin("m4", x_right - 1000, p_[1], x_right, p_[3], n)
            continue
        line(yc_, p_[0], chx[n] + 300)
        ytop = {"vcas": ym - 2500, "vg": ym + 1000}.get(n, gy.get(n))
        ybot = 2500 if n == "vtailc" else yc_
        d.box("m3", chx[n] - 300, ybot - 300, chx[n] + 300, ytop + 300)
        d.cuts("via3", chx[n] - 100, yc_ - 100, chx[n] + 100, yc_ + 100, 200, 200)
        d.cuts("via3", chx[n] - 100, ytop - 100, chx[n] + 100, ytop + 100, 200, 200)
    # vg: a met4 line under the cascode to its vg lead; vcas: one lower, up to the landing
    vgp = pin(cas, "cas", "vg")
    line(ym + 1000, vgp[0], chx["vg"] + 300, 1000)
    d.box("m3", vgp[0], ym, vgp[2], vgp[3])
    d.cuts("via3", vgp[0] + 100, ym + 600, vgp[2] - 100, ym + 1400, 200, 200)
    vcp = pin(cas, "cas", "vcas")
    xv = (vcp[0] + vcp[2]) // 2
    line(ym - 2500, xv - 700, chx["vcas"] + 300, 1000)
    d.box("m3", xv - 700, ym - 3000, xv + 700, vcp[3])
    d.cuts("via3", xv - 600, ym - 2900, xv + 600, ym - 2100, 200, 200)

    # ---- ports on the top edge, and vdd, vss
    for n in ("g", "s", "tank"):
        m, b_ = cas.pins[n]
        d.pin(m, *xf(T["cas"], b_), n)
    d.pin("m5", x_vdd - 6000, top - 1000, x_vdd, top, "vdd")
    d.pin("m3", 0, 0, 4000, 4000, "vss")
    d.size = (x_right, top)
    return d


# ---- main ------------------------------------------------------------------------------------
def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    os.makedirs(out, exist_ok=True)
    ly = db.Layout()
    ly.dbu = 0.001
    bank = draw_bank(ly)
    opt = db.SaveLayoutOptions()
    opt.select_cell(bank.cell.cell_index())
    ly.write(os.path.join(out, "lna_bank.gds"), opt)
    cas = draw_cascode(ly)
    s2d = draw_s2d(ly)
    bias = draw_bias(ly)
    opt = db.SaveLayoutOptions()
    opt.select_cell(bias.cell.cell_index())
    ly.write(os.path.join(out, "lna_bias.gds"), opt)
    opt = db.SaveLayoutOptions()
    opt.select_cell(s2d.cell.cell_index())
    ly.write(os.path.join(out, "lna_s2d.gds"), opt)
    opt = db.SaveLayoutOptions()
    opt.select_cell(cas.cell.cell_index())
    ly.write(os.path.join(out, "lna_cascode.gds"), opt)
    core = draw_core(ly, bank, cas, s2d, bias)
    opt = db.SaveLayoutOptions()
    opt.select_cell(core.cell.cell_index())
    ly.write(os.path.join(out, "lna_core.gds"), opt)
    print("straps drawn (width and length in um; sheet ohm/sq, kit typical: met1, met2 0.125;"
          " met3, met4 0.047; met5 0.029):")
    for cell, net, metal, w, l, what in STRAPS:
        print("  %-11s %-5s %-40s w %6.2f  l %6.2f  %s" % (cell, net, metal, w / 1000, l / 1000,
                                                          what))
    print("bank: unit d_k met3 pad, met4 tongue and band to the hold resistor %.1f um2"
          % bank.dk_area_um2)


if __name__ == "__main__":
    main()
