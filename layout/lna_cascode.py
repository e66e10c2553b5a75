#!/usr/bin/env python3
"""lna_cascode layout: M1 (nfet_01v8_lvt, contacted at both ends), the tank and steering cascodes
in their finger groups (the always-on ones on vcas, the switched ones on ghg and glg), the gate
feed resistor and the vcas bypass (spice/lna_cascode.spice). Sizes follow the schematic;
each is a named number below. Placed in lna_core by layout/lna_core.py.
"""
from primitives import (Draw, RES_W, mim, mos, pad, res_chain, res_field, strap, tap)


# ---- cascode sizes (spice/lna_cascode.spice) -------------------------------------------------
M1_NF, M1_WF = 40, 5000     # M1 nfet_01v8_lvt 200 um, gate contacted at both ends
M2A_NF, M2A_WF = 1, 2000    # tank cascode, always on (vcas), 2 um: the low-gain share
M2B_NF, M2B_WF = 4, 3000    # tank cascode, high gain only (ghg), 12 um
M3A_NF, M3A_WF = 4, 2750    # steering cascode, always on (vcas), 11 um
M3B_NF, M3B_WF = 4, 3000    # steering cascode, low gain only (glg), 12 um
X_M2A, X_M2B, X_M3A, X_M3B = 1000, 2200, 4840, 7480   # the groups' diffusions, left to right
Y_GHG, Y_GLG = (-7600, -7000), (-8600, -8000)         # the switched gates' met1 lines
X_DROP = {"ghg": -9600, "glg": -9000}                 # their met2 drops, left of the gate feed
Y_PIN = {"ghg": -25200, "glg": -25800}                # the drops' feet: lna_mode's line heights
X_GPIN = -10200             # the pins at the cell's left edge (lna_core runs them to lna_mode)
CAS_L = 150
RG_L = 110.0                # gate feed res_high_po 0.35 x 110 um
RG_SEG = 4                  # vertical strips left of the g column
CV_W = 40000                # vcas bypass MIM, 40 x 40 um
CV_X, CV_Y = 25200, 7000 - 200 - CV_W   # its capm: right of M1, top level with the g, s edge
TANK_CH = (20800, 24800)    # tank's met5 channel from M2's drain up to the top edge


# ---- the cascode -----------------------------------------------------------------------------
def draw_cascode(ly):
    """lna_cascode: ports g s tank vg vcas ghg glg vdd vss (spice/lna_cascode.spice). M1 on top with g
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
    m2a = mos(d, X_M2A, yct - M2A_WF, "nfet_lvt", M2A_NF, M2A_WF, CAS_L, bars=("bottom",))
    m2b = mos(d, X_M2B, yct - M2B_WF, "nfet_lvt", M2B_NF, M2B_WF, CAS_L, bars=("bottom",))
    m3a = mos(d, X_M3A, yct - M3A_WF, "nfet_lvt", M3A_NF, M3A_WF, CAS_L, bars=("bottom",))
    m3b = mos(d, X_M3B, yct - M3B_WF, "nfet_lvt", M3B_NF, M3B_WF, CAS_L, bars=("bottom",))
    c_s = (yct - 1000, yct - 150)               # sources' band (M2A's 2 um finger leaves 1 um below it)
    leads = {}
    for name, ms in (("tank", (m2a, m2b)), ("vdd", (m3a, m3b))):
        x1, x2 = ms[0]["diff"][0] + 15, ms[1]["diff"][2] - 15
        c_d = (min(m["diff"][1] for m in ms) + 150, yct - 1400)   # 0.4 um under the wide d1 met3
        for m in ms:
            for i, x in enumerate(m["sd"]):
                ya, yb = c_s if i % 2 == 0 else (m["diff"][1] + 150, c_d[1])
                d.cuts("via1", x - 75, ya + 85, x + 75, yb - 85, 150, 170)
        d.box("m2", x1, c_s[0], x2, c_s[1])
        d.cuts("via2", x1 + 85, c_s[0] + 85, x2 - 85, c_s[1] - 85, 200, 200)
        d.box("m2", x1, c_d[0], x2, c_d[1])
        d.cuts("via2", x1 + 85, c_d[0] + 85, x2 - 85, c_d[1] - 85, 200, 200)
        leads[name] = (x1, x2, c_d[1])
    m2, m3 = m2a, m3b                             # the outer groups, for the lines below
    # one nsdm and one lvtn over the four groups (apart, their edges came 0.07 um close)
    gy0 = min(m["diff"][1] for m in (m2a, m2b, m3a, m3b))
    d.box("nsdm", m2a["diff"][0] - 125, gy0 - 125, m3b["diff"][2] + 125, yct + 125)
    d.box("lvtn", m2a["diff"][0] - 180, gy0 - 180, m3b["diff"][2] + 180, yct + 180)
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
    # vcas: the always-on groups' gate bars down to a 0.8 um met1 line, on to the bypass MIM's
    # met4 tongue; the switched groups' bars each on a met2 drop, over that line, to its own met1
    # line (ghg, glg) that runs left under the gate feed resistor to the pins at X_GPIN, where
    # lna_core takes them to lna_mode's drivers and bypasses
    yv1, yv2 = -6500, -5700
    for m in (m2a, m3a):
        b = m["bars"]["bottom"]
        d.box("m1", b[0], yv1, b[2], b[3])
    for name, m, (ly1, ly2) in (("ghg", m2b, Y_GHG), ("glg", m3b, Y_GLG)):
        b = m["bars"]["bottom"]
        xc = (b[0] + b[2]) // 2 // 5 * 5
        d.box("m1", xc - 150, b[1] - 300, xc + 150, b[3])
        d.cuts("via1", xc - 75, b[1] - 200, xc + 75, b[1] - 50, 150, 170)
        d.box("m2", xc - 150, ly1, xc + 150, b[1] - 50 + 85)
        d.cuts("via1", xc - 75, ly1 + 225, xc + 75, ly1 + 375, 150, 170)
        xd = X_DROP[name]
        d.box("m1", xd, ly1, xc + 150, ly2)
        d.box("m2", xd, Y_PIN[name], xd + 300, ly2)
        d.cuts("via1", xd + 75, ly1 + 225, xd + 225, ly1 + 375, 150, 170)
        d.box("m2", X_GPIN, Y_PIN[name], xd + 300, Y_PIN[name] + 300)
        d.pin("m2", X_GPIN, Y_PIN[name], X_GPIN + 600, Y_PIN[name] + 300, name)
        strap("lna_cascode", name, "met1, then met2", ly2 - ly1, xc - xd + ly1 - Y_PIN[name],
              "the switched group's gate line, from its bar left under the gate feed and down")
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
    tap(d, ctx, yct - M3B_WF, ctx + 410, yct, "p")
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
