#!/usr/bin/env python3
"""lna_core layout: the drawn core of the 2.4 GHz LNA, by klayout.db alone.

Places the blocks, each drawn by its own file (layout/lna_bank.py, lna_cascode.py, lna_s2d.py,
lna_bias.py, on the shared primitives of layout/primitives.py), and draws the core's own parts:
the MIM field of decoupling, snubber, XCF and XCTC, the fixed tank MIM XCT, and the straps and
lines between the blocks. Writes build/gds/lna_core.gds and each block alone (lna_bank.gds,
which the ac bench probes as its own listed cell, lna_cascode.gds, lna_s2d.gds, lna_bias.gds);
prints the drawn straps' metal, width and length, from which their series resistance is
derived. Sizes follow spice/*.spice; each is a named number in its block's file, so a resize
is an edit of one line. Every coordinate is in nm (database unit 1 nm), on the kit's 5 nm grid.
Run: $PYTHON_EXE layout/lna_core.py [outdir]   (default build/gds)
"""
import os
import sys

import klayout.db as db

from primitives import (Draw, STRAPS, mim, ndiode, pad, res_field, res_strip, strap, write_cell,
                        xf)

from lna_bank import draw_bank
from lna_cascode import draw_cascode, CV_W, CV_X, CV_Y, TANK_CH
from lna_mode import draw_mode
from lna_s2d import draw_s2d, CF_N
from lna_bias import draw_bias, CTC_N


# ---- the core's own parts (spice/lna_core.spice) ---------------------------------------------
CT_W = 17640                # XCT fixed tank MIM, 17.64 x 17.64 um; top plate on vss, bottom on tank
CD_W, CD_N = 30000, 28      # XCD decoupling: 28 MIMs of 30 x 30 um (50.4 pF)
CSN_N = 14                  # XCSN snubber: 14 MIMs of 30 x 30 um
RSN_W, RSN_L, RSN_N = 5730, 0.52, 30    # XRSN: 30 res_high_po 5.73 um wide in parallel; the
                            # schematic's 0.5 um is under Magic's least body (see XRS)
DA_W, DA_H = 1200, 600       # XDA*: antenna diodes on the logic inputs, 1.2 x 0.6 um of n+ diffusion
FIELD_ROWS, FIELD_PITCH = 7, 32000     # MIM field, 8 columns: 0-1 XCF (12) and XCTC (2) on a vss
                            # plate, the snubber resistors, 2-3 XCSN on snb, 4-7 XCD on vss


# ---- the core --------------------------------------------------------------------------------
def draw_core(ly, bank, cas, s2d, bias, mode):
    """lna_core: ports g s tank outp outn tune2 tune1 tune0 tx lowgain iref vdd vss.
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
    x_right = xs + 151800                        # 11 um right of the channel: lna_mode beside XCT
    x_tx = xs + 142300                            # tx's riser up to lna_mode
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
    # antenna diodes (design review C7): each logic input's met4 line runs 70-80 um from its
    # pin to a driver's minimum gate (0.189 um2 in the bank, 0.15 um2 for tx in the bias), 550-706
    # against the kit's 400 in Magic's antennacheck; the kit's n+ / pwell diode under the pin,
    # on a met1-met4 stack into the line, gives each net diffusion, here and for the chip's own
    # route to the pin (the LEF states it as ANTENNADIFFAREA)
    def antenna_diode(y):
        xc_ = x_right - 1300
        ndiode(d, xc_ - DA_W // 2, y - DA_H // 2, xc_ + DA_W // 2, y + DA_H // 2,
               nsdm_ext=(125, 200))
        pad(d, xc_, y, "m1", "m4", 600, 500)

    for n in ("tune2", "tune1", "tune0"):
        antenna_diode(gy[n])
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
            if n == "tx":
                antenna_diode(yc_)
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

    # ---- lna_mode, right of XCT: its vss plate onto XCT's vss met5; ghg and glg straight from
    # the cascode's pins (their drops end at lna_mode's line heights); vcas up the channel's
    # riser; tx on a riser of its own from its line; lowgain from its own pin, with a diode
    XM = xct0 + CT_W + 3800                       # lna_mode's plate 1.6 um from XCT's capm (capm.11)
    YM = ym + 6000                                # above the met4 lines under the cascode
    d.cell.insert(db.CellInstArray(mode.cell.cell_index(), db.Trans(XM, YM)))

    def mpin(n):
        b_ = mode.pins[n][1]
        return (b_[0] + XM, b_[1] + YM, b_[2] + XM, b_[3] + YM)
    vs = mpin("vss")
    y1_, y2_ = max(vs[1], yct0), min(vs[3], yct0 + CT_W)
    assert y2_ - y1_ >= 2000, "lna_mode's vss stack misses XCT's met5"
    d.box("m5", xct0 + CT_W - 1000, y1_, vs[2], y2_)
    strap("lna_core", "vss", "met5", y2_ - y1_, vs[2] - xct0 - CT_W, "XCT's top plate to lna_mode's plate")
    for n in ("ghg", "glg"):
        cp, mp = pin(cas, "cas", n), mpin(n)
        assert (cp[1], cp[3]) == (mp[1], mp[3]), n
        d.box("m2", cp[0], cp[1], mp[2], cp[3])
        strap("lna_core", n, "met2", cp[3] - cp[1], mp[0] - cp[2], "the cascode's pin to lna_mode's")
    vm = mpin("vcas")
    d.box("m2", vm[0], vm[1], chx["vcas"] + 300, vm[3])
    pad(d, chx["vcas"], (vm[1] + vm[3]) // 2, "m2", "m3", 600, 600)
    d.box("m3", chx["vcas"] - 300, ym - 2500, chx["vcas"] + 300, (vm[1] + vm[3]) // 2)
    tm = mpin("tx")
    tb = pin(bias, "bias", "tx")
    d.box("m2", tm[0], tm[1], x_tx + 300, tm[3])
    pad(d, x_tx, (tm[1] + tm[3]) // 2, "m2", "m3", 600, 600)
    pad(d, x_tx, (tb[1] + tb[3]) // 2, "m3", "m4", 600, 600)
    d.box("m3", x_tx - 300, (tb[1] + tb[3]) // 2, x_tx + 300, (tm[1] + tm[3]) // 2)
    strap("lna_core", "tx", "met3", 600, (tm[1] + tm[3]) // 2 - (tb[1] + tb[3]) // 2,
          "a riser from tx's line to lna_mode")
    lm = mpin("lowgain")
    yl = (lm[1] + lm[3]) // 2
    d.box("m2", lm[0], lm[1], x_right - 2500, lm[3])
    pad(d, x_right - 2800, yl, "m2", "m4", 600, 600)
    line(yl, x_right - 3100, x_right)
    d.pin("m4", x_right - 1000, yl - 250, x_right, yl + 250, "lowgain")
    antenna_diode(yl)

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
    write_cell(ly, bank, os.path.join(out, "lna_bank.gds"))
    cas = draw_cascode(ly)
    s2d = draw_s2d(ly)
    bias = draw_bias(ly)
    write_cell(ly, bias, os.path.join(out, "lna_bias.gds"))
    write_cell(ly, s2d, os.path.join(out, "lna_s2d.gds"))
    write_cell(ly, cas, os.path.join(out, "lna_cascode.gds"))
    mode = draw_mode(ly)
    write_cell(ly, mode, os.path.join(out, "lna_mode.gds"))
    core = draw_core(ly, bank, cas, s2d, bias, mode)
    write_cell(ly, core, os.path.join(out, "lna_core.gds"))
    print("straps drawn (width and length in um; sheet ohm/sq, kit typical: met1, met2 0.125;"
          " met3, met4 0.047; met5 0.029):")
    for cell, net, metal, w, l, what in STRAPS:
        print("  %-11s %-5s %-40s w %6.2f  l %6.2f  %s" % (cell, net, metal, w / 1000, l / 1000,
                                                          what))
    print("bank: unit d_k met3 pad, met4 tongue and band to the hold resistor %.1f um2"
          % bank.dk_area_um2)


if __name__ == "__main__":
    main()
