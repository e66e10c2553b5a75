#!/usr/bin/env python3
"""lna_core layout: the drawn core of the 2.4 GHz LNA, by klayout.db alone.

Writes build/gds/lna_core.gds (top cell lna_core) and, for the ac bench's probe of the drawn
bank alone, build/gds/lna_bank.gds (top cell lna_bank), and lna_cascode.gds; prints the drawn
straps' metal, width and length, from which their series resistance is derived. Sizes follow spice/lna_bank.spice and
spice/lna_cascode.spice; each is a named number below, so a resize is an edit of one line.
Every coordinate is in nm (database unit 1 nm), on the kit's 5 nm grid.
Run: $PYTHON_EXE layout/lna_core.py [outdir]   (default build/gds)
"""
import os
import sys

import klayout.db as db

# ---- bank sizes (spice/lna_bank.spice) -------------------------------------------------------
BANK_UNITS = (1, 2, 4)      # unit cells a bit, bit 0 first
MIM_W = 5090                # unit MIM capm side, w = l = 5.09 um (55 fF with the model's 0.15 um)
SW_WF = 2000                # unit switch finger width, nfet_01v8
SW_L = 150                  # switch gate length
SW_NF = 40                  # fingers a unit switch (80 um); drawn as two halves of SW_NF/2
HOLD_L = 200.0              # unit hold resistor, res_high_po 0.35 um, length in um
HOLD_SEG = 4                # straight strips a hold resistor, in series (even: both ends on one side)
FEED_L = 100.0              # gate feed resistor a bit, um
FEED_SEG = 4                # strips a feed resistor (even)
DRV_WN, DRV_WP = 420, 840   # minimum CMOS drivers, nfet / pfet width (L 0.15)

# ---- cascode sizes (spice/lna_cascode.spice) -------------------------------------------------
M1_NF, M1_WF = 40, 5000     # M1 nfet_01v8_lvt 200 um, gate contacted at both ends
M2_NF, M2_WF = 4, 3000      # tank cascode, 12 um
M3_NF, M3_WF = 4, 3250      # steering cascode, 13 um
CAS_L = 150
RG_L = 110.0                # gate feed res_high_po 0.35 x 110 um
RG_SEG = 2
CV_W = 40000                # vcas bypass MIM, 40 x 40 um

RES_W = 350                 # res_high_po width used throughout (kit widths 0.35 0.69 1.41 2.85 5.73)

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
    lo = y0 - (465 if "bottom" in bars else ext[0])
    hi = y0 + wf + (465 if "top" in bars else ext[1])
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
        yb = y0 + wf + 135 if end == "top" else y0 - 465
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
    if kind == "nfet_lvt":
        d.box("lvtn", x0 - 180, y0 - 180, x0 + w + 180, y0 + wf + 180)
    if kind.startswith("pfet"):
        d.box("nwell", x0 - 180, y0 - 180, x0 + w + 180, y0 + wf + 180)
    return {"sd": sd, "diff": (x0, y0, x0 + w, y0 + wf), "bars": gbars, "w": w}


def tap(d, x1, y1, x2, y2, kind="p"):
    """Substrate (p) or well (n) tap strip with licons, li1, mcons and met1 over it."""
    d.box("tap", x1, y1, x2, y2)
    d.box("psdm" if kind == "p" else "nsdm", x1 - 125, y1 - 125, x2 + 125, y2 + 125)
    if kind == "n":
        d.box("nwell", x1 - 180, y1 - 180, x2 + 180, y2 + 180)
    d.cuts("licon", x1 + 120, y1 + 120, x2 - 120, y2 - 120, 170, 170)
    d.box("li", x1, y1, x2, y2)
    d.cuts("mcon", x1 + 60, y1 + 60, x2 - 60, y2 - 60, 170, 190)
    d.box("m1", x1, y1, x2, y2)


def res_strip(d, x0, y0, body_um, vertical=False):
    """One straight res_high_po strip of width RES_W: poly, poly.res over the body, a 2 um licon
    slot, li1, mcons and met1 at each head. (x0, y0) is the poly's lower-left corner. Returns the
    met1 boxes of the (first, second) head: left, right or bottom, top. rpm, psdm and npc are
    drawn over a whole field by res_field()."""
    body = int(round(body_um * 1000))
    span = body + 2 * 2080

    def bx(key, a1, b1, a2, b2):     # a along the strip, b across it
        if vertical:
            return d.box(key, x0 + b1, y0 + a1, x0 + b2, y0 + a2)
        return d.box(key, x0 + a1, y0 + b1, x0 + a2, y0 + b2)

    def cx(key, a1, b1, a2, b2, size, space):
        if vertical:
            return d.cuts(key, x0 + b1, y0 + a1, x0 + b2, y0 + a2, size, space)
        return d.cuts(key, x0 + a1, y0 + b1, x0 + a2, y0 + b2, size, space)

    bx("poly", 0, 0, span, RES_W)
    bx("polyres", 2080, 0, 2080 + body, RES_W)
    heads = []
    for a in (80, span - 2080):
        bx("licon", a, 80, a + 2000, RES_W - 80)
        lo, hi = (0, 2160) if a == 80 else (span - 2160, span)
        bx("li", lo, 0, hi, RES_W)
        cx("mcon", lo + 120, 90, hi - 120, RES_W - 90, 170, 190)
        heads.append(bx("m1", lo + 30, 0, hi - 30, RES_W))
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
    d.cuts("via3", x0 + 445, y0 + 445, x0 + w - 445, ym - 300, 200, 200)
    d.cuts("via3", x0 + 445, ym + 1100, x0 + w - 445, y0 + w - 445, 200, 200)
    return top


def res_chain(d, x0, y0, total_um, seg, pitch=1200, vertical=False, ends=0):
    """A resistor of total_um in seg straight strips joined head to head by met1, so that both
    ends sit on one side (ends 0: left or bottom; 1: right or top). Returns the met1 boxes of
    the first strip's and the last strip's end heads, and the poly field box."""
    assert seg % 2 == 0
    body = total_um / seg
    heads = []
    for i in range(seg):
        if vertical:
            heads.append(res_strip(d, x0 + i * pitch, y0, body, vertical=True))
        else:
            heads.append(res_strip(d, x0, y0 + i * pitch, body))
    for i in range(seg - 1):
        side = 1 - ends if i % 2 == 0 else ends        # first joint at the far side
        a, b = heads[i][side], heads[i + 1][side]
        d.box("m1", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
    span = int(round(body * 1000)) + 4160
    if vertical:
        field = (x0, y0, x0 + (seg - 1) * pitch + RES_W, y0 + span)
    else:
        field = (x0, y0, x0 + span, y0 + (seg - 1) * pitch + RES_W)
    return heads[0][ends], heads[-1][ends], field


# ---- the bank --------------------------------------------------------------------------------
ROW_PITCH = 6700            # one unit a row: MIM beside its switch; bottom plates 1.21 um apart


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
    x_sw = x_mim + 200 + MIM_W + 1100           # switch diffusion's left edge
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
        # unit MIM; its met3 bottom plate (d_k) reaches the via2 blocks of the drain buses
        mim(d, x_mim + 200, y + cap_y, MIM_W)
        plate = d.box("m3", x_mim, y + cap_y - 200, x_sw - 100, y + cap_y + MIM_W + 200)
        dk_area += (plate[2] - plate[0]) * (plate[3] - plate[1])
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
            d.box("m2", x_mim + 200 + MIM_W + 150, yc - 300, h["sd"][-2] + 130, yc + 300)
            for i, x in enumerate(h["sd"]):
                if i % 2 == 1:
                    d.cuts("via1", x - 75, yc - 75, x + 75, yc + 75, 150, 170)
            d.cuts("via2", x_mim + 200 + MIM_W + 235, yc - 215, x_sw - 185, yc + 215, 200, 200)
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
        # d_k: met3 from the bottom plate left over the bb lines to the first strip's head
        hx1, hy1, hx2, hy2 = first
        band = d.box("m3", hx1, hy1 - 150, x_mim + 10, hy2 + 150)
        dk_area += (band[2] - band[0]) * (band[3] - band[1])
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

    # tank strap: met5 over the MIM column (via4 on every top plate)
    tank = d.box("m5", x_mim + 200, 0, x_mim + 200 + MIM_W, top_y + 2000)
    strap("lna_bank", "tank", "met5", MIM_W, top_y + 2000,
          "over the MIM column; unit r's via4 row at y = %.2f + r x %.2f um"
          % ((cap_y + MIM_W // 2) / 1000, ROW_PITCH / 1000))
    strap("lna_bank", "d_k", "met2", 600, x_sw + sw_w - (x_mim + 200 + MIM_W + 150),
          "drain bus, one a half unit (2 a unit), via2 to the bottom plate at its MIM end")
    strap("lna_bank", "vss", "met1+met2", (yb - 140) - (ya + SW_WF + 140), x_spine - x_sw,
          "source bar a unit (both halves' sources), into the vss spine")
    # vss spine: met4 and met5, from the bottom band to the top row
    y_band = -6500                              # first routing track (met3)
    tracks = [y_band - 1000 * t for t in range(9)]
    y_bot = tracks[-1] - 1200
    d.box("m4", x_spine, y_bot, x_spine + spine_w, top_y)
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
    d.pin("m1", xd - 1000, yp + DRV_WP + 300, xd - 200, yp + DRV_WP + 710, "vdd")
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
    tank_pin = (x1, y_lead, x2, y_lead + 2200)
    x1, x2, yt_ = leads["vdd"]
    d.box("m3", x1, y_lead, x2, yt_)
    vdd_pin = (x1, y_lead, x2, y_lead + 500)
    # vcas: both gate bars down to a 0.8 um met1 line, on to the bypass MIM's met4 tongue
    yv1, yv2 = -6500, -5700
    for m in (m2, m3):
        b = m["bars"]["bottom"]
        d.box("m1", b[0], yv1, b[2], b[3])
    cv_x, cv_y = 21200, -5800                     # capm of the vcas bypass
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
    # RG: vg -> g, RG_SEG strips under everything, ends at the left; g up the g column
    ry = g5(y_lead - 700 - (RG_SEG - 1) * 1200 - RES_W)
    a, b, field = res_chain(d, xg1, ry, RG_L, RG_SEG)
    res_field(d, *field)
    d.box("m1", xg1, b[1], xg2, M1_WF + 1200)    # g column, met1 and met2
    strap("lna_cascode", "g", "met1+met2", 600, bx2 - xg2,
          "two gate bars (both ends of M1's 40 fingers), each fed from the g column's end")
    strap("lna_cascode", "g", "met1+met2", xg2 - xg1, M1_WF + 1200 - (-785),
          "g column joining the bars; port g on a met2-met5 stack at its top, 2 x 2 um")
    d.box("m2", xg1, b[3] + 200, xg2, M1_WF + 1200)
    d.cuts("via1", xg1 + 85, b[3] + 285, xg2 - 85, M1_WF + 1115, 150, 170)
    d.stack(xg1, M1_WF - 800, xg2, M1_WF + 1200, "m2", "m5")
    d.box("m5", xg1, M1_WF - 800, xg2, top_edge)

    d.pin("m5", xg1, top_edge - 1000, xg2, top_edge, "g")
    d.pin("m4", s_lead[0], top_edge - 1000, s_lead[2], top_edge, "s")
    d.pin("m5", *tank_pin, "tank")
    d.pin("m3", *vdd_pin, "vdd")
    d.pin("m1", a[0], a[1], a[0] + 1000, a[3], "vg")
    d.pin("m4", xl1, -5700, xl2, -4300, "vcas")
    d.pin("m3", cv_x + CV_W - 1000, cv_y - 200, cv_x + CV_W + 200, cv_y + 1000, "vss")
    d.bottom = field[1] - 300
    return d


# ---- the core --------------------------------------------------------------------------------
def draw_core(ly, bank, cas):
    """lna_core, first cut: the bank, and the cascode above it with its tank drain on the
    bank's met5 tank strap. The s2d stage, the bias, the fixed tank MIM and the decoupling are
    not drawn yet, so the core is not yet a match for spice/lna_core.spice."""
    d = Draw(ly, "lna_core")
    d.place(bank, 0, 0)
    _, bt = bank.pins["tank"]
    _, ct = cas.pins["tank"]
    dx = (bt[0] + bt[2]) // 2 - (ct[0] + ct[2]) // 2
    dy = bt[3] + 2000 - cas.bottom
    d.place(cas, dx, dy)
    # tank: the bank's strap, 5.09 um of met5, runs on up under the cascode's tank drain
    d.box("m5", bt[0], bt[1], bt[2], ct[3] + dy)
    strap("lna_core", "tank", "met5", bt[2] - bt[0], ct[3] + dy - bt[3],
          "the bank's strap continued up to the cascode's tank port")
    d.pin("m5", bt[0], bt[1], bt[2], bt[3], "tank")
    for name in ("g", "s"):
        m, b = cas.pins[name]
        d.pin(m, b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy, name)
    for name in ("tune2", "tune1", "tune0", "vdd", "vss"):
        m, b = bank.pins[name]
        d.pin(m, *b, name)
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
    opt = db.SaveLayoutOptions()
    opt.select_cell(cas.cell.cell_index())
    ly.write(os.path.join(out, "lna_cascode.gds"), opt)
    core = draw_core(ly, bank, cas)
    opt = db.SaveLayoutOptions()
    opt.select_cell(core.cell.cell_index())
    ly.write(os.path.join(out, "lna_core.gds"), opt)
    print("straps drawn (width and length in um; sheet ohm/sq, kit typical: met1, met2 0.125;"
          " met3, met4 0.047; met5 0.029):")
    for cell, net, metal, w, l, what in STRAPS:
        print("  %-11s %-5s %-40s w %6.2f  l %6.2f  %s" % (cell, net, metal, w / 1000, l / 1000,
                                                          what))
    print("bank: unit d_k met3 (bottom plate and its run to the hold resistor) %.1f um2"
          % bank.dk_area_um2)


if __name__ == "__main__":
    main()
