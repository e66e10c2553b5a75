#!/usr/bin/env python3
"""lna_mode layout: the gain-mode drivers (an inverter and two NORs, from vcas) and the two
switched gates' 1 pF bypass MIMs (spice/lna_mode.spice). Sizes follow the schematic; each is a
named number below. Placed in lna_core by layout/lna_core.py, right of XCT.

One row of ten single-finger devices (pfets on the left in one nwell on vcas, nfets on the
right), each strip and gate on its own met1 stub to a met2 line: source and drain lines above
the row, gate lines below it, so that no two nets meet but at a via1. The bypass MIMs stand
over the lines on one vss plate.
"""
from primitives import Draw, mim, pad, strap, tap

# ---- sizes (spice/lna_mode.spice) -------------------------------------------------------------
PW, NW, L = 1000, 500, 150   # pfet_01v8 1 um, nfet_01v8 0.5 um, one finger each
PITCH = 1600                 # device pitch in the row
XN0 = 9000                   # first nfet; the nwell ends 1.65 um short of it
CB_W = 22400                 # XCBH, XCBL: 22.4 x 22.4 um, 1 pF each
CB_GAP = 2000                # between the two capms, on one vss plate
Y_CB = 7200                  # capm's bottom edge: its plate 1.45 um over the ghg and glg stacks (capm.2b)
PLATE_EXT = 2000             # the vss plate's extra on the left, for the stack to XCT's met5

# met2 lines: above the row (strips), below it (gates); (bottom, top) in nm
TOP = ["vcas", "vss", "lgb", "hp", "lp", "glg", "ghg"]
Y_TOP = {n: (1500 + 600 * k, 1800 + 600 * k) for k, n in enumerate(TOP)}
BOT = ["lowgain", "tx", "lgb"]
Y_BOT = {n: (-1300 - 600 * k, -1000 - 600 * k) for k, n in enumerate(BOT)}

# (name, kind, x0, left strip, right strip, gate): the schematic's devices
DEVS = [
    ("XMIP", "pfet", 0 * PITCH, "vcas", "lgb", "lowgain"),
    ("XMHP1", "pfet", 1 * PITCH, "vcas", "hp", "lowgain"),
    ("XMHP2", "pfet", 2 * PITCH, "hp", "ghg", "tx"),
    ("XMLP1", "pfet", 3 * PITCH, "vcas", "lp", "lgb"),
    ("XMLP2", "pfet", 4 * PITCH, "lp", "glg", "tx"),
    ("XMIN", "nfet", XN0 + 0 * PITCH, "vss", "lgb", "lowgain"),
    ("XMHN1", "nfet", XN0 + 1 * PITCH, "vss", "ghg", "lowgain"),
    ("XMHN2", "nfet", XN0 + 2 * PITCH, "vss", "ghg", "tx"),
    ("XMLN1", "nfet", XN0 + 3 * PITCH, "vss", "glg", "lgb"),
    ("XMLN2", "nfet", XN0 + 4 * PITCH, "vss", "glg", "tx"),
]


def mos1(d, x0, kind):
    """One finger, diffusion from y = 0, gate bar below it; returns strip centres and the bar's
    met1 box (as primitives.mos, which this follows, for nf = 1)."""
    wf = PW if kind == "pfet" else NW
    w = 290 + L + 330
    d.box("diff", x0, 0, x0 + w, wf)
    gx = x0 + 310
    bo = 160 if kind == "pfet" else 135
    yb = -bo - 330
    d.box("poly", gx, yb, gx + L, wf + 130)
    sd = [x0 + 145, x0 + 625]
    for x in sd:
        d.cuts("licon", x - 85, 60, x + 85, wf - 60, 170, 170)
        d.box("li", x - 85, -20, x + 85, wf + 20)
        d.cuts("mcon", x - 85, 60, x + 85, wf - 60, 170, 190)
    bx1, bx2 = gx - 60, gx + L + 60
    d.box("poly", bx1, yb, bx2, yb + 330)
    d.cuts("licon", bx1 + 50, yb + 80, bx2 - 50, yb + 250, 170, 170)
    d.box("npc", bx1 - 50, yb - 20, bx2 + 50, yb + 350)
    d.box("li", bx1 - 30, yb + 80, bx2 + 30, yb + 250)
    d.cuts("mcon", bx1 + 50, yb + 80, bx2 - 50, yb + 250, 170, 190)
    bar = (bx1 - 30, yb + 50, bx2 + 30, yb + 280)
    imp = "nsdm" if kind == "nfet" else "psdm"
    d.box(imp, x0 - 125, -125, x0 + w + 125, wf + 125)
    return sd, bar, wf


def via1_on(d, xc, y1, y2):
    """via1 (one cut) centred at xc on a met2 line from y1 to y2."""
    yc = (y1 + y2) // 2
    d.cuts("via1", xc - 75, yc - 75, xc + 75, yc + 75, 150, 170)


def draw_mode(ly):
    """lna_mode: ports lowgain tx vcas ghg glg vss (spice/lna_mode.spice)."""
    d = Draw(ly, "lna_mode")
    xr = XN0 + 4 * PITCH + 770                   # the row's right end (last nfet's diffusion)
    x_tap_n = -1000                              # nwell tap (vcas), left of the pfets
    x_tap_p = xr + 600                           # substrate tap (vss), right of the nfets
    x_link = x_tap_p + 1000                      # lgb from its strip line to its gate line
    x_l, x_r = -3000, x_link + 1300              # the lines' ends
    top_y = {n: Y_TOP[n] for n in TOP}
    bot_y = {n: Y_BOT[n] for n in BOT}
    # the lines, each from its first to its last connection (ghg and glg on to their pins)
    ext_top = {"vcas": (x_tap_n, x_r), "vss": (XN0 - 300, x_r), "lgb": (0, x_r),
               "hp": (1 * PITCH, 2 * PITCH + 400), "lp": (3 * PITCH, 4 * PITCH + 400),
               "glg": (x_l, CB_W + CB_GAP + 1500), "ghg": (x_l, XN0 + 2 * PITCH + 800)}
    ext_bot = {"lowgain": (0, x_r), "tx": (2 * PITCH, x_r), "lgb": (3 * PITCH, x_link + 500)}
    for n, (y1, y2) in top_y.items():
        d.box("m2", ext_top[n][0], y1, ext_top[n][1], y2)
    for n, (y1, y2) in bot_y.items():
        d.box("m2", ext_bot[n][0], y1, ext_bot[n][1], y2)
    # the devices, each strip up to its line and each gate bar down to its line
    for name, kind, x0, left, right, gate in DEVS:
        sd, bar, wf = mos1(d, x0, kind)
        for x, net in zip(sd, (left, right)):
            y1, y2 = top_y[net]
            d.box("m1", x - 130, 0, x + 130, y2 + 100)
            via1_on(d, x, y1, y2)
        y1, y2 = bot_y[gate]
        xc = (bar[0] + bar[2]) // 2 // 5 * 5
        d.box("m1", bar[0], y1, bar[2], bar[3])
        via1_on(d, xc, y1, y2)
    # nwell over the pfets and their tap (vcas); the substrate tap (vss)
    d.box("nwell", x_tap_n - 180, -700, 4 * PITCH + 770 + 180, PW + 180)
    tap(d, x_tap_n, 0, x_tap_n + 410, PW, "n")
    d.box("m1", x_tap_n, 0, x_tap_n + 410, top_y["vcas"][1])
    via1_on(d, x_tap_n + 205, *top_y["vcas"])
    tap(d, x_tap_p, 0, x_tap_p + 410, NW, "p")
    d.box("m1", x_tap_p, 0, x_tap_p + 410, top_y["vss"][1])
    via1_on(d, x_tap_p + 205, *top_y["vss"])
    # lgb: the inverter's output line (above) to XMLP1's and XMLN1's gate line (below)
    d.box("m1", x_link, bot_y["lgb"][0] - 100, x_link + 300, top_y["lgb"][1] + 100)
    via1_on(d, x_link + 150, *top_y["lgb"])
    via1_on(d, x_link + 150, *bot_y["lgb"])
    # the bypass MIMs over the lines: XCBH (ghg) left, XCBL (glg) right, one vss plate
    xh, xl_ = 0, CB_W + CB_GAP
    toph = mim(d, xh, Y_CB, CB_W, via4=False, v3space=1000)
    topl = mim(d, xl_, Y_CB, CB_W, via4=False, v3space=1000)
    plate = d.box("m3", xh - 200 - PLATE_EXT, Y_CB - 200, xl_ + CB_W + 200, Y_CB + CB_W + 200)
    # vss: the strip line up to the plate; a met3-met5 stack on the plate's left extra, where
    # lna_core lands XCT's vss met5
    xv = 12000
    pad(d, xv, sum(top_y["vss"]) // 2, "m2", "m3", 600, 600)
    d.box("m3", xv - 300, top_y["vss"][0], xv + 300, Y_CB)
    vstack = (plate[0] + 200, Y_CB + 6000, plate[0] + 1800, Y_CB + 16000)
    d.stack(*vstack, "m3", "m5")
    # ghg and glg: a stack from the line to a met4 tongue into the plate's top plate
    for n, top_, xs in (("ghg", toph, 1200), ("glg", topl, xl_ + 1200)):
        y1, y2 = top_y[n]
        p_ = pad(d, xs, (y1 + y2) // 2, "m2", "m4", 600, 600)
        d.box("m4", p_[0], p_[1], p_[2], top_[1] + 10)
    # pins: ghg and glg at the lines' left ends (lna_core runs them to lna_cascode), vcas and vss
    # at the strip lines' right ends, lowgain and tx at the gate lines' right ends (met2), the
    # vss stack on met5
    for n in ("ghg", "glg"):
        d.pin("m2", x_l, top_y[n][0], x_l + 600, top_y[n][1], n)
    for n in ("vcas",):
        d.pin("m2", x_r - 600, top_y[n][0], x_r, top_y[n][1], n)
    for n in ("lowgain", "tx"):
        d.pin("m2", x_r - 600, bot_y[n][0], x_r, bot_y[n][1], n)
    d.pin("m5", *vstack, "vss")
    strap("lna_mode", "ghg", "met2", 300, CB_W, "the tank group's gate line, under XCBH")
    d.x_r = x_r
    return d
