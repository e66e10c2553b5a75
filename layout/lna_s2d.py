#!/usr/bin/env python3
"""lna_s2d layout: the single-to-differential stage (spice/lna_s2d.spice): the coupling MIMs and
gate resistors, the interdigitated pair with dummies, its matched loads and degeneration, the
tail and its cascode, the followers over their sinks. Sizes follow the schematic; each is a
named number below. Placed in lna_core by layout/lna_core.py.
"""
from primitives import (Draw, abba, bus_pad, dummy, g5, gate_bus, mim_plate, mos, mos_row, pad,
                        res_chain, res_field, res_strip, row_w, runs, sd_band, tap, tie_dummies,
                        to_tap)


# ---- s2d sizes (spice/lna_s2d.spice) ---------------------------------------------------------
PAIR_NF, PAIR_WF, PAIR_L = 24, 5000, 150    # XM1, XM2: nfet_01v8_lvt 120 um each, 5 um fingers
CC_W = 20000                # XCC1, XCC2 coupling MIMs, 20 x 20 um
RB_L, RB_SEG = 20.0, 2      # XRB1, XRB2 res_high_po 0.35 x 20 um, two strips each
RS_W, RS_L, RS_N = 5730, 0.88, 2    # XRS1, XRS2 degeneration: each 2 res_high_po 5.73 x 0.88 um
                            # in parallel (one strip's heads alone are ~73 ohm)
RL_W, RL1_L, RL2_L, RL_N = 5730, 1.585, 1.65, 2  # XRL1, XRL2 loads: each 2 res_high_po 5.73 um
                            # in parallel; XRL2 (d2, outp's side) 65 nm longer (spice/lna_s2d.spice)
RES_GAP = 1000              # poly gap between neighbouring 5.73 um strips
CN_W = 5000                 # XCN tail neutraliser MIM, 5 x 5 um
RN_W, RN_L = 1410, 0.8      # XRN res_high_po 1.41 x 0.8 um
RF_W, RF_L, RF_N = 5730, 0.52, 3    # XRF: the loads' supply filter, 3 res_high_po 5.73 um in
                            # parallel; the schematic's 0.5 um is under Magic's least body
CF_W, CF_N = 30000, 12      # XCF: vl's 12 MIMs of 30 x 30 um, drawn in the core's MIM field
MTC_NF, MTC_WF, MTC_L = 10, 8000, 150       # XMTC tail cascode, nfet_01v8_lvt 80 um (8 um
                            # fingers: its top clears the degeneration strips by Magic's poly.9)
MT_NF, MT_WF, MT_L, MT_ROWS = 100, 3000, 300, 2     # XMT tail, nfet_01v8_lvt 300 um, L 0.3
MF_NF, MF_WF, MF_L = 16, 5000, 150          # XMF1, XMF2 push-pull followers, nfet_01v8 80 um
                            # each (16 x 5 um), one ABBA row of 2-finger units over XCX1
MS_NF, MS_WF, MS_L, MS_ROWS = 41, 3000, 300, 2      # XMS1, XMS2 sinks, nfet_01v8_lvt 123 um each
                            # (41 of the tail's 3 um fingers at L 0.3, so that vsf mirrors it);
                            # two rows of 2-finger units, ABBA in row 0 and BAAB in row 1, the odd
                            # finger of each at the outer end of the row its device ends
CX_W = 22400                # XCX1, XCX2 coupling MIMs, 22.4 x 22.4 um (1.0 pF), side by side
CX_GAP = 4800               # between their plates: the outp, vsf and outn risers, 0.3 um apart
                            # and 1.2 um from each plate (capm.2b), so the column is symmetric
RX_L = 20.0                 # XRX1, XRX2 res_high_po 0.35 x 20 um, one strip each as in the
                            # schematic, each along the top of its own MIM


def draw_s2d(ly):
    """lna_s2d: ports tank outp outn vcm vtail vtailc vsf vdd vss (spice/lna_s2d.spice).
    Left: the coupling MIMs (XCC2 over XCC1) and the gate resistors. Middle column, top down:
    loads, the pair (ABBA, dummies at both ends), degeneration, tail cascode, tail. Right
    column, bottom up and symmetric about its axis: the sinks (two rows, ABBA and BAAB, dummies
    at the ends), their coupling MIMs side by side (XCX1 left, XCX2 right) with the outputs' and
    vsf's risers between them, the gate resistors XRX1, XRX2 along the MIMs' tops, and the
    push-pull followers (ABBA) over XCX1. Substrate taps under every row and at the columns'
    ends keep each n diffusion within Magic's 15 um of a tap (LU.2)."""
    d = Draw(ly, "lna_s2d")
    XP = 25500                  # pair column's left tap
    y_p = 30600                 # pair row's diffusion bottom
    y_c = 13000                 # tail cascode's diffusion bottom
    y_mt = [3700 + 4900 * r for r in range(MT_ROWS)]
    y_rs = 23600                # degeneration strips' poly bottom
    y_rl = y_p + 6100           # load strips' poly bottom
    rl_span = int(round(max(RL1_L, RL2_L) * 1000)) + 4160      # the longer load's poly
    y_rf = y_rl + rl_span + 900     # filter strips' poly bottom (vl under, vdd over)
    rf_span = int(RF_L * 1000) + 4160
    vdd_rail = (y_rf + rf_span + 900, y_rf + rf_span + 2900)
    vss_rail = (0, 2000)
    rs_span = int(round(RS_L * 1000)) + 4160

    # ---- column widths: the widest row of each column
    x0 = XP + 810
    pair_units = [1] + [2 * k for _, k in runs(abba(PAIR_NF // 2, PAIR_NF // 2))] + [1]
    mt_w = row_w([1, MT_NF // MT_ROWS, 1], MT_L)
    x_end = x0 + max(row_w(pair_units, PAIR_L), mt_w)
    x_rt = x_end + 400                  # right tap column of the pair column
    x_d1r, x_d2r = x_rt + 1100, x_rt + 2100     # the pair's drains' risers
    # right column, symmetric about its axis xm: XCX1 | the outp, vsf, outn risers | XCX2, side by
    # side over the two sink rows; the followers over XCX1, the gate resistors along the MIMs' tops
    xc1 = x_d2r + 300 + 1200 + 200      # XCX1's capm: its plate 1.2 um from d2's riser (capm.2b)
    xm = xc1 + CX_W + 200 + CX_GAP // 2
    xc2 = xm + CX_GAP // 2 + 200        # XCX2's capm
    x_right = xc2 + CX_W + 200          # XCX2's plate is the cell's right edge
    x_op, x_sf, x_on = xm - 900, xm, xm + 900   # risers down the axis, 0.3 um apart
    y_s = [3300 + 5000 * r for r in range(MS_ROWS)]     # sink rows' diffusion bottoms
    yc_b = 13600                        # the MIMs' capm bottom; plates 1.2 um lower (sg risers)
    y_rx = yc_b + CX_W + 400            # XRX1, XRX2 strips' poly bottom, under the plates' top
    y_f = y_rx + 2400                   # followers' diffusion bottom; their tap 0.85 um over XRX
                                        # (poly.9: 0.48 um), d1's bus over the MIMs' plates

    def taps_col(xl, xr, rows_y, top_r=None):
        """tap columns at xl and xr from the vss rail up (the right one to top_r), strips between
        them under each row"""
        top = max(rows_y) + 410
        tap(d, xl, vss_rail[1], xl + 410, top, "p")
        tap(d, xr, vss_rail[1], xr + 410, top if top_r is None else top_r, "p")
        for y in rows_y:
            tap(d, xl + 410, y, xr, y + 410, "p", ends=250)

    # ---- pair: 2-finger units in ABBA, runs of equal units as islands, each island ending on drain
    # strips, so that its end strips load d1/d2 and not s1 (docs/notes/s2d-pair-source-area.md)
    nets = {"A": ("g1", "bottom", "s1", "d1"), "B": ("g2", "top", "s2", "d2")}
    spec = [dummy("top")]
    for c, k in runs(abba(PAIR_NF // 2, PAIR_NF // 2)):
        g, side, sn, dn = nets[c]
        spec.append((g, side, [dn, sn] * k + [dn]))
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
    # loads over the pair, degeneration under it: each resistor two strips side by side, the two
    # resistors' groups mirror images about the pair's centre xc (group 1: d1, s1 left; 2: right)
    assert (RS_N, RS_W) == (RL_N, RL_W)     # the loads' and degeneration's groups line up
    grp = RL_N * RL_W + (RL_N - 1) * RES_GAP
    xg = [xc - RES_GAP // 2 - grp, xc + RES_GAP // 2]           # the groups' left edges
    xs_ = [[x + k * (RL_W + RES_GAP) for k in range(RL_N)] for x in xg]
    top_l = y_rl + rl_span                                      # loads' tops aligned (vl)
    rl = [[res_strip(d, x, top_l - int(round(L * 1000)) - 4160, L, vertical=True, w=RL_W)
           for x in xs] for xs, L in zip(xs_, (RL1_L, RL2_L))]
    rs = [[res_strip(d, x, y_rs, RS_L, vertical=True, w=RS_W) for x in xs] for xs in xs_]

    def join(heads):
        """met1 over a group's heads of one side, across the gap between its strips"""
        return d.box("m1", heads[0][0], max(h[1] for h in heads), heads[-1][2],
                     min(h[3] for h in heads))
    xr = [x + grp // 2 for x in xg]                             # risers in each group's gap
    for i, (dn, sn) in enumerate((("d1", "s1"), ("d2", "s2"))):
        a, b = band[dn]
        h = join([r[0] for r in rl[i]])
        pad(d, xr[i], y_p + (a + b) // 2, "m2", "m3", 600, b - a)
        hp = pad(d, xr[i], (h[1] + h[3]) // 2, "m1", "m3", 1000, 1000)
        d.box("m3", xr[i] - 300, y_p + a, xr[i] + 300, hp[3])

        a, b = band[sn]
        h = join([r[1] for r in rs[i]])
        pad(d, xr[i], y_p + (a + b) // 2, "m2", "m3", 600, b - a)
        hp = pad(d, xr[i], (h[1] + h[3]) // 2, "m1", "m3", 1000, 1000)
        d.box("m3", xr[i] - 300, hp[1], xr[i] + 300, y_p + b)
    x_r1, x_r2 = xg[0], xg[1] + grp                              # the resistor field's ends
    # vl: the loads' top heads and the filter strips' bottom heads in one met1 bar; the filter's
    # top heads to the vdd rail; a met1-met5 stack at the bar's left end for XCF in the core
    xf_ = [xc - (RF_N * RF_W + (RF_N - 1) * 1000) // 2 + i * (RF_W + 1000) for i in range(RF_N)]
    rf = [res_strip(d, x, y_rf, RF_L, vertical=True, w=RF_W) for x in xf_]
    res_field(d, min(xf_ + [x_r1]), y_rl, max([x + RF_W for x in xf_] + [x_r2]), y_rf + rf_span)
    vlx1, vlx2 = min(xf_ + [x_r1]), max([x + RF_W for x in xf_] + [x_r2])
    vl = d.box("m1", vlx1, max(r[1][1] for g in rl for r in g), vlx2, rf[0][0][3])
    for h in rf:
        d.box("m1", h[1][0], h[1][1], h[1][2], vdd_rail[0] + 100)
    d.stack(vlx1, vl[1], vlx1 + 2000, vl[3], "m1", "m5")
    d.vl = (vlx1, vl[1], vlx1 + 2000, vl[3])
    d.vdd_rail = vdd_rail
    # t: the degeneration strips' bottom heads, joined in met1
    t0 = rs[0][0][0]
    d.box("m1", t0[0], t0[1], rs[1][-1][0][2], t0[3])
    res_field(d, x_r1, y_rs, x_r2, y_rs + rs_span)
    d.box("psdm", x_r1 - 300, y_rs + rs_span, x_r2 + 300, y_p - 1300)   # one psdm to the tap
    # neutraliser resistor over XCN (below the degeneration): head 0 xn, head 1 t, by a met1 leg
    # up to the t bar
    cn_x = XP + 5500                   # neutraliser MIM
    rn = res_strip(d, cn_x, 20900, RN_L, w=RN_W)
    res_field(d, cn_x, 20900, cn_x + int(round(RN_L * 1000)) + 4160, 20900 + RN_W)
    d.box("m1", rn[1][0], rn[1][1], rn[1][0] + 1000, t0[1] + 100)

    # ---- tail cascode: S = m, D = t, gate vtailc (bar at the bottom); taps either side
    wc = 290 + MTC_NF * (MTC_L + 330)
    mtc = mos(d, xc - wc // 2, y_c, "nfet_lvt", MTC_NF, MTC_WF, MTC_L, bars=("bottom",))
    for xt_ in (xc - wc // 2 - 910, xc + wc // 2 + 500):
        tap(d, xt_, y_c, xt_ + 410, y_c + MTC_WF, "p")
    cst = list(zip(mtc["sd"], ["m", "t"] * (MTC_NF // 2) + ["m"]))
    sd_band(d, cst, "t", y_c + MTC_WF - 1500, y_c + MTC_WF - 500)
    bm = sd_band(d, cst, "m", y_c + 500, y_c + 1500)
    pad(d, xc, y_c + MTC_WF - 1000, "m2", "m3", 600, 1000)
    tp = pad(d, xc, (t0[1] + t0[3]) // 2, "m1", "m3", 800, 1000)
    d.box("m3", xc - 300, y_c + MTC_WF - 1000, xc + 300, tp[3])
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
    # (the right column on up beside the followers: their tap strip and the pair's dummy join it)
    taps_col(XP, x_rt, [y - 1100 for y in y_mt] + [y_p - 1300], top_r=y_f + MF_WF)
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

    # ---- followers: 2-finger units D S D (D = vdd), ABBA; A = XMF1 (gate d2, outp); over XCX1,
    # their tap strip under them on from the pair column's tap, a short tap column at their right
    xf0 = x_d2r + 2110
    fol_units = [1] + [2 * k for _, k in runs(abba(MF_NF // 2, MF_NF // 2))] + [1]
    xf_end = xf0 + row_w(fol_units, MF_L)
    xf_rt = xf_end + 400                # the followers' right tap column (under the outp riser)
    assert xf_rt + 410 < x_on - 300 and xf0 + 2000 > x_d2r + 300
    fnets = {"A": ("d2", "top", "outp"), "B": ("d1", "bottom", "outn")}
    spec = [dummy("bottom")]
    for c, k in runs(abba(MF_NF // 2, MF_NF // 2)):
        g, side, on = fnets[c]
        spec.append((g, side, ["vdd", on] * k + ["vdd"]))
    spec.append(dummy("bottom"))
    fol, fst = mos_row(d, xf0, y_f, "nfet", MF_WF, MF_L, spec)
    tap(d, x_rt + 410, y_f - 1300, xf_rt, y_f - 890, "p", ends=250)
    tap(d, xf_rt, y_f - 1300, xf_rt + 410, y_f + MF_WF, "p")
    tie_dummies(d, fol[:1], x_rt + 410, y_f, y_f + MF_WF)
    tie_dummies(d, fol[-1:], xf_rt + 410, y_f, y_f + MF_WF)
    fb = {"vdd": (4100, 4700), "outp": (2300, 2900), "outn": (500, 1100)}
    for n, (a, b) in fb.items():
        xb = {"outp": x_op + 300, "outn": x_on + 300}.get(n)
        sd_band(d, fst, n, y_f + a, y_f + b, xb=xb)
    pad(d, x_op, y_f + 2600, "m2", "m3", 600, 600)
    pad(d, x_on, y_f + 800, "m2", "m3", 600, 600)
    fa = gate_bus(d, fol, "d2")
    fbb = gate_bus(d, fol, "d1")
    # the pair's drains: up to the followers' gate buses (met2 across the dummy and the tap), and
    # down to a met5 line each; the two lines run side by side over XCX1 (shielded from its sg1
    # plate by its d1 top plate) to the axis, where XCX1's and XCX2's top plates reach them by
    # mirrored met4 tongues: d1 to outp's sink, d2 to outn's sink. Lines, tongues and risers are
    # drawn to equal lengths (d2's line starts at d1's riser; d1's line is lower by as much as
    # d2's bus is higher), so that each drain carries the same extra metal
    ups = {}
    for n, xr_, bus, band_, away in (("d2", x_d2r, fa, band["d2"], +1),
                                     ("d1", x_d1r, fbb, band["d1"], -1)):
        up = bus_pad(d, bus[0] + 300, bus, "m2", away)
        pad(d, xr_, y_p + (band_[0] + band_[1]) // 2, "m2", "m3", 600, 600)
        pad(d, xr_, (up[1] + up[3]) // 2, "m2", "m3", 600, 600)
        d.box("m2", xr_ - 300, up[1], bus[0] + 600, up[3])
        ups[n] = up
    y_l = {"d1": 27000}
    y_l["d2"] = y_l["d1"] + ups["d2"][3] - ups["d1"][3]
    assert y_l["d2"] - 600 <= y_p + band["d2"][0] and y_l["d2"] - y_l["d1"] >= 3200
    # vdd: risers from the drain band up to the rail
    for x in range(xf0 + 2000, xf_end - 1000, 8000):
        pad(d, x, y_f + 4400, "m2", "m3", 600, 600)
        d.box("m3", x - 300, y_f + 4100, x + 300, vdd_rail[0] + 200)

    # ---- the sinks' coupling MIMs, side by side: top plates d1 (XCX1) and d2 (XCX2), bottom
    # plates sg1 and sg2, each grown 1.2 um down over its whole side for the sg riser (capm.11)
    # and 0.7 um up over its resistor's sg head
    cx1, cx1top, cx1pl = mim_plate(d, xc1, yc_b, CX_W, ext=(0, 1200, 0, 700))
    cx2, cx2top, cx2pl = mim_plate(d, xc2, yc_b, CX_W, ext=(0, 1200, 0, 700))
    tongue = {"d1": (cx1top[2] - 10, xm - 600), "d2": (xm + 600, cx2top[0] + 10)}
    for n, xr_ in (("d1", x_d1r), ("d2", x_d2r)):
        y = y_l[n]
        d.box("m3", xr_ - 300, y - 600, xr_ + 300, ups[n][3])                 # the riser
        d.cuts("via3", xr_ - 210, y - 510, xr_ + 210, y + 510, 200, 200)
        d.box("m4", xr_ - 600, y - 600, xr_ + 600, y + 600)
        d.box("via4", xr_ - 400, y - 400, xr_ + 400, y + 400)
        d.box("m5", x_d1r - 800, y - 800, xm + 800, y + 800)                   # the line
        d.box("m4", tongue[n][0], y - 300, tongue[n][1], y + 300)             # the tongue
        d.box("m4", xm - 600, y - 600, xm + 600, y + 600)
        d.box("via4", xm - 400, y - 400, xm + 400, y + 400)
    # ---- gate resistors: one strip each along its MIM's top, sg head outside (on the plate),
    # vsf heads at the axis joined in met1, down the axis to the vsf pin
    span_rx = int(round(RX_L * 1000)) + 4160
    rx1 = res_strip(d, xm - 600 - span_rx, y_rx, RX_L)
    rx2 = res_strip(d, xm + 600, y_rx, RX_L)
    res_field(d, xm - 600 - span_rx, y_rx - 260, xm + 600 + span_rx, y_rx + 610)   # rpm 1.27 um
    # its psdm on up to the followers' tap strip's (the two 0.07 um apart broke psdm.1)
    d.box("psdm", xm - 900 - span_rx, y_rx + 900, xm + 900 + span_rx, y_f - 1300 - 125)
    d.box("m1", rx1[1][0], rx1[1][1], rx2[0][2], rx1[1][3])
    pv = pad(d, x_sf, y_rx + 175, "m1", "m3", 600, 600)
    for h in (rx1[0], rx2[1]):
        pad(d, (h[0] + h[2]) // 2, y_rx + 175, "m1", "m3", 600, 600)

    # ---- sinks: two rows of 2-finger units centred on the axis, S = vss, D = outp (A, XMS1,
    # gate sg1, bars on top) / outn (B, XMS2, gate sg2, bars under); ABBA in row 0, BAAB in row 1,
    # each row's runs an island ending on vss strips; the odd finger of A on row 0's left island,
    # of B on row 1's right island, mirror images of each other. outp's band runs under sg1's bars,
    # outn's over sg2's, vss between; sg1 from XCX1's plate down at the left end, sg2 from XCX2's at
    # the right end; vss bands to a tap column at each end
    assert MS_ROWS == 2 and (MS_NF // 2) % MS_ROWS == 0
    u = MS_NF // 2 // MS_ROWS           # units a device a row
    snets = {"A": ("sg1", "top", "outp"), "B": ("sg2", "bottom", "outn")}
    specs = []
    for r in range(MS_ROWS):
        spec = [dummy("bottom")]
        for c, k in runs(abba(u, u, "A" if r == 0 else "B")):
            g, side, on = snets[c]
            spec.append((g, side, ["vss", on] * k + ["vss"]))
        if MS_NF % 2:
            if r == 0:
                assert spec[1][0] == "sg1"
                spec[1] = (spec[1][0], spec[1][1], ["outp"] + spec[1][2])
            else:
                assert spec[-1][0] == "sg2"
                spec[-1] = (spec[-1][0], spec[-1][1], spec[-1][2] + ["outn"])
        spec.append(dummy("top"))
        specs.append(spec)
    ws = [row_w([len(n) - 1 for _, _, n in spec], MS_L) for spec in specs]
    assert ws[0] == ws[1]
    xs0 = g5(xm - ws[0] // 2)
    x_sg1, x_sg2 = xs0 - 900, xs0 + ws[0] + 900
    xlc, xrc = x_sg1 - 1110, x_sg2 + 700         # the sinks' tap columns
    assert xlc > cx1pl[0] + 500 and xrc + 410 < cx2pl[2] - 500
    tap(d, xlc, vss_rail[1], xlc + 410, y_s[-1] + MS_WF, "p")
    tap(d, xrc, vss_rail[1], xrc + 410, y_s[-1] + MS_WF, "p")
    up1, up2 = [], []
    for y, spec in zip(y_s, specs):
        tap(d, xlc + 410, y - 1300, xrc, y - 890, "p", ends=250)
        isl, st = mos_row(d, xs0, y, "nfet_lvt", MS_WF, MS_L, spec)
        tie_dummies(d, isl[:1], xlc, y, y + MS_WF)
        tie_dummies(d, isl[-1:], xrc + 410, y, y + MS_WF)
        sd_band(d, st, "outp", y + 2200, y + 2800)
        sd_band(d, st, "outn", y + 200, y + 800)
        sd_band(d, st, "vss", y + 1200, y + 1800, xa=xlc, xb=xrc + 410)
        for xcol in (xlc, xrc):
            d.cuts("via1", xcol + 50, y + 1285, xcol + 360, y + 1715, 150, 170)
        pad(d, x_op, y + 2500, "m2", "m3", 600, 600)
        pad(d, x_on, y + 500, "m2", "m3", 600, 600)
        up1.append(bus_pad(d, x_sg1, gate_bus(d, isl, "sg1", xa=x_sg1 - 300), "m3", +1))
        up2.append(bus_pad(d, x_sg2, gate_bus(d, isl, "sg2", xb=x_sg2 + 300), "m3", -1))
    d.box("m3", x_sg1 - 300, up1[0][1], x_sg1 + 300, cx1pl[1] + 10)
    d.box("m3", x_sg2 - 300, up2[0][1], x_sg2 + 300, cx2pl[1] + 10)
    # outputs and vsf down the axis to the bottom edge
    d.box("m3", x_op - 300, 0, x_op + 300, y_f + 2900)
    d.box("m3", x_on - 300, 0, x_on + 300, y_f + 1100)
    d.box("m3", x_sf - 300, 0, x_sf + 300, pv[3])

    # ---- coupling MIMs: XCC1 (top plate tank, plate g1) under XCC2 (top plate g2, plate vdd)
    c1, c1top, c1pl = mim_plate(d, 500, y_p - 1400 - CC_W, CC_W, ext=(0, 0, 1000, 1200),
                                via4=True)
    c2, c2top, c2pl = mim_plate(d, 500, y_p + 1400, CC_W, ext=(0, 0, 1000, 0))
    d.box("m5", c1top[0], c1top[1], c1top[2], c1top[3])
    y_g1 = y_p - 350                   # g1 wire (met2), level with the pair's bottom bus
    y_g2 = y_p + PAIR_WF + 300         # g2 wire (met2), level with its top bus
    xt = cn_x + CN_W - 800             # the neutraliser's top plate's tongue up to the g1 wire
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
    d.box("m3", hp[0], cnpl[3] - 10, hp[2], hp[3])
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
