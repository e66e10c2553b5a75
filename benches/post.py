#!/usr/bin/env python3
"""post.py BENCH [DIR] -- the figures of one bench run, from the files its deck wrote.

signoff runs it after each run of the deck (post = "python3 benches/post.py ac"), in the
project's root, with SIGNOFF_DIR set to the run's folder; DIR overrides that (tests).
It prints each figure as 'name = value'. When a measurement cannot be made it prints
'Error: ...', which voids the run, and exits 1.
"""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import lnameas as m  # noqa: E402

CODES = [(k >> 2 & 1, k >> 1 & 1, k & 1) for k in range(8)]   # (tune2, tune1, tune0)
EMF_AC = 2.0            # the decks' antenna EMF in ac: incident 1 V
F0 = m.F_CENTER


def bits(k):
    b2, b1, b0 = CODES[k]
    return f"{b2}{b1}{b0}"


def say(name, value, fmt="{:.4f}"):
    print(f"{name} = {fmt.format(value)}")


# ---------------------------------------------------------------- ac

def post_ac(d):
    fpk, gpk, g244, per = [], [], [], []
    for k in range(8):
        f, c = m.columns(os.path.join(d, f"ac_main_{bits(k)}.txt"),
                         ["gd", "v(ant)", "v(outp)", "v(outn)", "v(vdd)", "v(xlna.tank)"])
        gdb = [m.db20(abs(x)) for x in c["gd"]]
        try:
            fp, gp = m.peak(f, gdb)
        except m.MeasureError as e:
            raise m.MeasureError(f"code {k}: {e}")
        fpk.append(fp)
        gpk.append(gp)
        g244.append(m.db20(abs(m.value_at(f, c["gd"], F0))))
        per.append((f, c))
        ft, ct = m.columns(os.path.join(d, f"ac_tank_{bits(k)}.txt"), ["v(xlna.tank)", "ybank"])
        cb, qb = m.bank_c_q(m.value_at(ft, ct["ybank"], F0))
        f_tank = m.tank_resonance(ft, ct["v(xlna.tank)"])
        c_tank = tank_capacitance(ft, ct["v(xlna.tank)"], f_tank)
        say(f"fpk_c{k}_ghz", fp / 1e9, "{:.5f}")
        say(f"gain_c{k}_db", g244[-1])
        say(f"gpk_c{k}_db", gp)
        say(f"qbank_c{k}", qb, "{:.2f}")
        say(f"cbank_c{k}_ff", cb * 1e15, "{:.2f}")
        say(f"ftank_c{k}_ghz", f_tank / 1e9, "{:.5f}")
        say(f"ctank_c{k}_ff", c_tank * 1e15, "{:.1f}")

    # one die for all codes: code 0 run again after the others repeats exactly
    f, c = m.columns(os.path.join(d, "ac_repeat_000.txt"), ["gd"])
    f0, c0 = per[0]
    worst = max(abs(a - b) / abs(b) for a, b in zip(c["gd"], c0["gd"]))
    if len(f) != len(f0) or worst > 1e-9:
        raise m.MeasureError(f"code 0 run again differs from its first run by {worst:.3g}: "
                             "the codes were not simulated on one circuit")

    best = max(range(8), key=lambda k: g244[k])
    tun = m.tuning(fpk)
    f, c = per[best]
    s11 = m.band_s11_db(f, c["v(ant)"], EMF_AC)
    vp, vn = m.value_at(f, c["v(outp)"], F0), m.value_at(f, c["v(outn)"], F0)
    imb_db = m.db20(abs(vp) / abs(vn))
    imb_deg = math.degrees(math.atan2((vp / -vn).imag, (vp / -vn).real))
    # supply ripple on chip at 2.44 GHz for an antenna tone at the -25 dBm compression target
    scale = m.dbm_to_emf_peak(-25.0) / EMF_AC
    ripple_mv = abs(m.value_at(f, c["v(vdd)"], F0)) * scale * 1e3

    say("best_code", best, "{:d}")
    say("gain_db", g244[best])
    say("s11_db", s11)
    say("center_err_mhz", tun["center_err_mhz"], "{:.3f}")
    say("f_low_ghz", tun["f_low_ghz"], "{:.5f}")
    say("f_high_ghz", tun["f_high_ghz"], "{:.5f}")
    say("step_max_mhz", tun["step_max_mhz"], "{:.3f}")
    say("imbalance_db", imb_db)
    say("imbalance_deg", imb_deg, "{:.3f}")
    say("vdd_ripple_mv", ripple_mv)
    # the gain split by stage at the best code (design review R9): incident -> tank -> output
    vt = m.value_at(f, c["v(xlna.tank)"], F0)
    say("gain_tank_db", m.db20(abs(vt)))
    say("gain_s2d_db", m.db20(abs(m.value_at(f, c["gd"], F0)) / abs(vt)))


def tank_capacitance(f, z, f_res):
    """Tank capacitance at its resonance from the slope of Im(Y): d Im(Y)/d omega = 2 C there."""
    k = min(range(1, len(f) - 1), key=lambda i: abs(f[i] - f_res))
    y0, y1 = 1 / z[k - 1], 1 / z[k + 1]
    slope = (y1.imag - y0.imag) / (2 * math.pi * (f[k + 1] - f[k - 1]))
    if not slope > 0:
        raise m.MeasureError("the tank's susceptance does not rise through its resonance")
    return slope / 2


# ---------------------------------------------------------------- aclg (low gain)

AC_COLUMNS = ["gd", "v(ant)", "v(outp)", "v(outn)", "v(vdd)", "v(xlna.tank)"]


def read_best_code(d, name):
    """The best code that a deck printed (print const.bestk > FILE): an integer 0..7."""
    p = m.read_print(os.path.join(d, name))
    vals = [v for k, v in p.items() if k in ("bestk", "const.bestk")]
    if len(vals) != 1:
        raise m.MeasureError(f"{name} gives no bestk")
    k = vals[0]
    if k != int(k) or not 0 <= k <= 7:
        raise m.MeasureError(f"{name}: best code {k:g} is not one of 0..7")
    return int(k)


def post_aclg(d):
    """The low-gain mode's small-signal figures. aclg_best.txt: the best code (the high-gain
    one); aclg_hg.txt: its high-gain sweep; aclg_main_K.txt: code K's low-gain sweep.
    lg_gain_db: low-gain gain at 2.44 GHz at the best code; lg_shift_mhz: |low-gain peak -
    high-gain peak| at the best code (peaks as post.py ac's fpk); lg_s11_db: worst S11 from
    2.40 to 2.48 GHz, low gain, best code; per code K, as ac prints them: lg_fpk_cK_ghz (the
    low-gain peak), lg_gain_cK_db (gain at 2.44 GHz), lg_gpk_cK_db (gain at the peak)."""
    best = read_best_code(d, "aclg_best.txt")
    fh, ch = m.columns(os.path.join(d, "aclg_hg.txt"), ["gd", "v(ant)"])
    ghg = [m.db20(abs(x)) for x in ch["gd"]]
    curves = []
    for k in range(8):
        f, c = m.columns(os.path.join(d, f"aclg_main_{bits(k)}.txt"), AC_COLUMNS)
        gdb = [m.db20(abs(x)) for x in c["gd"]]
        try:
            fp, gp = m.peak(f, gdb)
        except m.MeasureError as e:
            raise m.MeasureError(f"low gain, code {k}: {e}")
        curves.append((f, c, gdb))
        say(f"lg_fpk_c{k}_ghz", fp / 1e9, "{:.5f}")
        say(f"lg_gain_c{k}_db", m.db20(abs(m.value_at(f, c["gd"], F0))))
        say(f"lg_gpk_c{k}_db", gp)
    f, c, gdb = curves[best]
    try:
        fpk_hg, _ = m.peak(fh, ghg)
    except m.MeasureError as e:
        raise m.MeasureError(f"high gain, code {best}: {e}")
    shift = m.peak_shift_mhz(f, gdb, fh, ghg)
    say("lg_best_code", best, "{:d}")
    say("hg_fpk_ghz", fpk_hg / 1e9, "{:.5f}")
    say("hg_gain_db", m.db20(abs(m.value_at(fh, ch["gd"], F0))))
    say("lg_gain_db", m.db20(abs(m.value_at(f, c["gd"], F0))))
    say("lg_shift_mhz", shift, "{:.3f}")
    say("lg_s11_db", m.band_s11_db(f, c["v(ant)"], EMF_AC))


# ---------------------------------------------------------------- lgstep

def post_lgstep(d):
    """lg_step_db: the gain at 2.44 GHz, best code, with lowgain low over that with lowgain
    high (lgstep_hg.txt, lgstep_lg.txt: one point each, incident 1 V), in dB."""
    out = {}
    for mode in ("hg", "lg"):
        f, c = m.columns(os.path.join(d, f"lgstep_{mode}.txt"), ["gd"])
        if len(f) != 1:
            raise m.MeasureError(f"lgstep_{mode}.txt has {len(f)} points, not one")
        out[mode] = m.value_at(f, c["gd"], F0)
    say("gain_hg_db", m.db20(abs(out["hg"])))
    say("gain_lg_db", m.db20(abs(out["lg"])))
    say("lg_step_db", m.gain_step_db(out["hg"], out["lg"]))


# ---------------------------------------------------------------- lgsettle

# benches/lgsettle.sp's timing: lowgain's source rises at 20 ns and falls at 420 ns (1 ns edges);
# the run ends at 820 ns. Each mode's final level is its last 50 ns, flat within 0.05 dB.
LGSETTLE_DOWN_NS, LGSETTLE_UP_NS, LGSETTLE_END_NS = 20.0, 420.0, 820.0
LGSETTLE_TONE_DBM = -40.0


def post_lgsettle(d):
    """Settling after lowgain toggles: lg_settle_down_ns (high to low gain), lg_settle_up_ns
    (low to high), each the time after the toggle until the output tone stays within 1 dB of
    its final level (lnameas.toggle_settle), and lg_settle_ns, the larger; the tone's gain in
    each mode at its segment's end, and the step between them."""
    t, c = m.columns(os.path.join(d, "lgsettle.txt"), ["vd"])
    end = LGSETTLE_END_NS * 1e-9
    if t[-1] < end - 2 * (t[1] - t[0]):
        raise m.MeasureError(f"lgsettle.txt ends at {t[-1]:g} s, before {end:g} s")
    down = m.toggle_settle(t, c["vd"], F0, LGSETTLE_DOWN_NS * 1e-9, LGSETTLE_UP_NS * 1e-9)
    up = m.toggle_settle(t, c["vd"], F0, LGSETTLE_UP_NS * 1e-9, end,
                         before_amp=down["final_amp"])
    if not up["final_amp"] > down["final_amp"]:
        raise m.MeasureError("the tone is not larger in high gain than in low gain")
    inc = m.incident_peak(LGSETTLE_TONE_DBM)
    say("lg_tran_gain_lg_db", m.db20(down["final_amp"] / inc))
    say("lg_tran_gain_hg_db", m.db20(up["final_amp"] / inc))
    say("lg_tran_step_db", m.db20(up["final_amp"] / down["final_amp"]))
    say("lg_settle_down_ns", down["settle_s"] * 1e9, "{:.2f}")
    say("lg_settle_up_ns", up["settle_s"] * 1e9, "{:.2f}")
    say("lg_settle_ns", max(down["settle_s"], up["settle_s"]) * 1e9, "{:.2f}")


# ---------------------------------------------------------------- noise

# Each group's instance-path prefixes in the schematic (spice/lna.spice and the core's blocks); a
# generator goes to the first group that claims it. tests/test_probes.py resolves every prefix
# against the schematic's devices and fails on one that names none.
NOISE_GROUPS = [
    ("lg", ["xlna.xlg."]),
    ("rg", ["xlna.xcore.xcas.xrg"]),
    # the input loop's series metal that lna.spice carries: M1's gate poly and metal, the s strap,
    # and the ant and lg leads between the pad, lna_trsw and Lg
    ("lines", ["xlna.rgpoly", "xlna.rgline", "xlna.rsline", "xlna.rantl", "xlna.rlgl"]),
    # M1 and the cascodes on its drain, the budget line "F-1 of M1 + cascode": the tank groups
    # (XM2A, XM2B) and the steering groups (XM3A, XM3B) share M1's current on one gate level,
    # so each group's channel noise reaches the tank alike, as partition noise of that current
    # (docs/notes/input-steering-noise.md); the steering groups' noise is the cascode's, not the tank's
    ("m1", ["xlna.xcore.xcas.xm1.", "xlna.xcore.xcas.xm2a.", "xlna.xcore.xcas.xm2b.",
            "xlna.xcore.xcas.xm3a.", "xlna.xcore.xcas.xm3b."]),
    ("tank", ["xlna.xld.", "xlna.xcore.xbank.", "xlna.xcore.xrsn"]),
    ("sf", ["xlna.xcore.xs2d.xmf", "xlna.xcore.xs2d.xms"]),
    ("s2d", ["xlna.xcore.xs2d."]),
    # the TR switch and its shunt path's wiring (the g strap and lna_trsw's own metal, in series
    # with its drains)
    ("sw", ["xlna.xsw.", "xlna.rgsw"]),
    ("ls", ["xlna.xls."]),
    # the cascodes' gate bias: lna_bias makes vcas, and lna_mode's drivers put the switched
    # groups' gates at vcas (or vss) from it, so their noise reaches the tank the way vcas's does,
    # through the cascode gates and their bypasses
    ("bias", ["xlna.xcore.xbias.", "xlna.xcore.xmode."]),
]


def read_noise(d):
    p = m.read_print(os.path.join(d, "noise_all.txt"))
    for need in ("inoise_spectrum", "onoise_spectrum"):
        if need not in p:
            raise m.MeasureError(f"noise_all.txt has no {need}")
    return p


def post_noise(d):
    p = read_noise(d)
    say("nf_db", m.nf_db(p["inoise_spectrum"]))


def post_noiseshare(d):
    """Shares of F-1 by block. The groups are the schematic's instance paths: on an extracted
    core nearly all would land in 'other', so more than 10% there fails (plan review P2)."""
    p = read_noise(d)
    gens = {k: v for k, v in p.items() if k.startswith("onoise.") or k.startswith("onoise_")}
    gens.pop("onoise_spectrum", None)
    if not gens:
        raise m.MeasureError("noise_all.txt lists no noise generators")
    shares, fm1 = m.noise_shares(gens, p["onoise_spectrum"], p["inoise_spectrum"], NOISE_GROUPS)
    if shares["other"] > 0.1 * fm1:
        raise m.MeasureError(f"{shares['other'] / fm1:.0%} of F-1 in no group: not the schematic's "
                             "names (run with --schematic)")
    say("nf_db", m.nf_db(p["inoise_spectrum"]))
    say("f_minus_1", fm1)
    for g, v in shares.items():
        say(f"share_{g}", v, "{:.4f}")


# ---------------------------------------------------------------- iso

def post_iso(d):
    """rx_tx_db: receive gain (the specification's mode) over transmit gain, lowgain low (the
    locked row); rx_tx_lg_db: the same receive gain over transmit gain with lowgain high;
    lg_rx_tx_db: receive gain over transmit gain, both with lowgain high; the antenna port's
    impedance in transmit (lowgain low). All at 2.44 GHz, best code (the high-gain one).

    lg_rx_tx_db is the low-gain model set's iso_db (tools/model_params.py; design review D2): the
    model takes its transmit gain in each mode as that mode's receive gain less its own iso_db, so
    the low-gain set needs low-gain receive over low-gain transmit. It is measured here, from one
    more ac point in the same run, rather than made in the fit as rx_tx_lg_db less the gain step:
    that way both gains come from one run at one code on one mismatch draw, and the fit needs no
    second bench (aclg) to have found the same best code. Whether low gain is below high gain is
    the fit's check, not this one's: the locked row (rx_tx_db) does not hang on the mode."""
    _, rx = m.columns(os.path.join(d, "iso_rx.txt"), ["gd", "v(ant)"])
    _, tx = m.columns(os.path.join(d, "iso_tx.txt"), ["gd", "v(ant)"])
    _, txl = m.columns(os.path.join(d, "iso_tx_lg.txt"), ["gd", "v(ant)"])
    _, rxl = m.columns(os.path.join(d, "iso_rx_lg.txt"), ["gd", "v(ant)"])
    g_rx, g_tx, g_txl = abs(rx["gd"][0]), abs(tx["gd"][0]), abs(txl["gd"][0])
    g_rxl = abs(rxl["gd"][0])
    va = tx["v(ant)"][0]
    i_in = (EMF_AC - va) / 50.0
    if abs(i_in) == 0:
        raise m.MeasureError("no current into the antenna port in transmit mode")
    z = va / i_in
    say("gain_rx_db", m.db20(g_rx))
    say("gain_tx_db", m.db20(g_tx))
    say("rx_tx_db", m.db20(g_rx / g_tx))
    say("ztx_re_ohm", z.real, "{:.2f}")
    say("ztx_im_ohm", z.imag, "{:.2f}")
    say("gain_tx_lg_db", m.db20(g_txl))
    say("rx_tx_lg_db", m.db20(g_rx / g_txl))
    say("gain_rx_lg_db", m.db20(g_rxl))
    say("lg_rx_tx_db", m.db20(g_rxl / g_txl))


# ---------------------------------------------------------------- txsig

TXSIG_PAIRS = ["vg", "sw_gd", "sw_gs", "m1_gs", "m1_gd", "m1_ds", "m2_ds", "m2_gd", "m2b_gd",
               "m3_ds", "m3_gd", "m3b_gd", "b0_ds", "b0_dg", "b1_ds", "b1_dg", "b2_ds", "b2_dg"]


def post_txsig(d):
    t, c = m.columns(os.path.join(d, "txsig.txt"), TXSIG_PAIRS + ["vdd_chip"])
    late = [i for i, ti in enumerate(t) if ti >= 6e-9]
    if len(late) < 100:
        raise m.MeasureError("the run is too short for the last 6 ns")
    worst = {k: max(abs(x) for x in c[k]) for k in TXSIG_PAIRS}
    worst["vdd_chip"] = max(c["vdd_chip"])
    name = max(worst, key=lambda k: worst[k])
    say("vg_peak_v", max(abs(c["vg"][i]) for i in late))
    say("vdd_chip_max_v", worst["vdd_chip"])
    say("vdev_max_v", worst[name])
    print(f"vdev_max_at: {name}")


# ---------------------------------------------------------------- p1db

P1DB_START_DBM, P1DB_STEPS, P1DB_STEP_NS = -40, 31, 10.0


def p1db_steps(d, vec="vd", fname="p1db.txt", steps=P1DB_STEPS):
    """The stepped compression run: each step's available power (dBm) and its gain (dB), the
    output's 2.44 GHz amplitude over the last 5 ns of the step against the incident voltage.
    The model's fit (tools/model_params.py) and the datasheet's plot read the run through this;
    the compress bench reads each of its vectors (vec) of compress.txt (fname) with its own
    step count through it too."""
    t, c = m.columns(os.path.join(d, fname), [vec])
    step = P1DB_STEP_NS * 1e-9
    if t[-1] < steps * step - 2 * (t[1] - t[0]):
        raise m.MeasureError(f"{d}/{fname} ends at {t[-1]:g} s, before its last step")
    pins, gains = [], []
    for k in range(steps):
        pin = P1DB_START_DBM + k
        t0 = k * step
        amp = m.tone_amplitude(t, c[vec], F0, t0 + 5e-9, t0 + step)
        pins.append(pin)
        gains.append(m.db20(amp / m.incident_peak(pin)))
    return pins, gains


def post_p1db(d):
    ip1, gss = m.p1db(*p1db_steps(d))
    say("ip1db_dbm", ip1, "{:.3f}")
    say("gain_ss_db", gss)


# ---------------------------------------------------------------- compress

COMPRESS_STEPS = 36                       # -40 to -5 dBm (benches/blocks/lna_compress.sp)
COMPRESS_VECTORS = ("vinc", "vtank", "vdr", "vd")
COMPRESS_INCIDENT_TOL_DB = 0.3            # the incident read against the step's nominal level
STAGE_WORDS = {1: "incident to tank (M1, the cascodes, the tank)",
               2: "tank to the s2d pair's drains (the pair)",
               3: "drains to outp - outn (the followers into the load)"}


def compress_steps(d):
    """Each step's level (dBm) and the four signals' amplitudes at 2.44 GHz (V peak), over the
    step's settled part (the last 5 ns), read by p1db_steps from compress.txt. The incident
    wave is the deck's EMF / 2 as ngspice wrote it, so that the grid's interpolation, which
    scales every vector alike, cancels in each stage's gain; it must read within
    COMPRESS_INCIDENT_TOL_DB of each step's nominal level, or the deck's steps and these differ."""
    pins, amps = None, []
    for vec in COMPRESS_VECTORS:
        p, g = p1db_steps(d, vec=vec, fname="compress.txt", steps=COMPRESS_STEPS)
        pins = p
        amps.append([m.incident_peak(pk) * 10 ** (gk / 20.0) for pk, gk in zip(p, g)])
    for pk, a in zip(pins, amps[0]):
        off = m.db20(a / m.incident_peak(pk))
        if abs(off) > COMPRESS_INCIDENT_TOL_DB:
            raise m.MeasureError(f"the incident wave reads {off:+.3f} dB from the step of "
                                 f"{pk:g} dBm: the deck's steps are not these")
    return pins, amps


def post_compress(d):
    """The compression budget (design review D1): each stage's own gain and compression, the
    LNA's input P1dB, each stage's compression there, each stage's own 1 dB point, the stage
    that compresses first and the output stage's margins.

    Stages, as cmp_first_stage numbers them: 1 = in (incident wave to the tank: M1, the
    cascodes and the tank), 2 = pair (the tank to the s2d pair's drains' difference), 3 = out
    (the drains to outp - outn: the followers into the 60 ohm load). Prints gain_S_ss_db,
    cmp_S_at_p1db_db, p1db_S_stage_dbm (or a sentence where stage S does not reach 1 dB within
    the steps), cmp_S_at_top_db and top_step_dbm for S in in, pair, out; ip1db_dbm and
    gain_ss_db for the whole LNA; cmp_first_stage and p1db_first_stage_dbm; out_stage_margin_db
    (the output stage's 1 dB point less ip1db_dbm) and out_stage_beyond_first_db (less the
    first 1 dB point of the stages ahead of it; the plan's line: >= 2 dB), each named _min_
    where it is a lower bound and _max_ where an upper one, with a sentence saying so."""
    pins, amps = compress_steps(d)
    r = m.stage_compression(pins, amps)
    names = m.COMPRESS_STAGES
    for k, p in enumerate(pins):
        g = ", ".join(f"{names[s]} {r['gain_db'][s][k]:.3f}" for s in range(3))
        c = ", ".join(f"{names[s]} {r['cmp_db'][s][k]:.3f}" for s in range(3))
        print(f"compress step {p:g} dBm: gain {g}, lna {r['lna_gain_db'][k]:.3f} dB; "
              f"compression {c} dB")
    for s in range(3):
        say(f"gain_{names[s]}_ss_db", r["gain_ss_db"][s])
    say("gain_ss_db", r["lna_gain_ss_db"])
    say("ip1db_dbm", r["ip1db_dbm"], "{:.3f}")
    for s in range(3):
        say(f"cmp_{names[s]}_at_p1db_db", r["cmp_at_p1db_db"][s], "{:.3f}")
    say("top_step_dbm", r["top_dbm"], "{:.3f}")
    for s in range(3):
        say(f"cmp_{names[s]}_at_top_db", r["cmp_top_db"][s], "{:.3f}")
        p = r["p1db_stage_dbm"][s]
        if p is None:
            print(f"compress: stage {s + 1} ({names[s]}: {STAGE_WORDS[s + 1]}) did not compress "
                  f"by 1 dB within the steps: {r['cmp_top_db'][s]:.3f} dB at the top step, "
                  f"{r['top_dbm']:g} dBm; its own 1 dB point lies beyond it")
        else:
            say(f"p1db_{names[s]}_stage_dbm", p, "{:.3f}")
    first = r["first"]
    say("cmp_first_stage", first, "{:d}")
    say("p1db_first_stage_dbm", r["p1db_stage_dbm"][first - 1], "{:.3f}")
    print(f"compress: stage {first} ({names[first - 1]}: {STAGE_WORDS[first]}) compresses first")
    o = m.out_stage_margins(r)
    if o["margin_bound"] == "exact":
        say("out_stage_margin_db", o["margin_db"], "{:.3f}")
    else:
        say("out_stage_margin_min_db", o["margin_db"], "{:.3f}")
        print(f"compress: out_stage_margin_min_db is a lower bound: the output stage's own 1 dB "
              f"point lies beyond the top step, {r['top_dbm']:g} dBm, where it is compressed "
              f"{r['cmp_top_db'][2]:.3f} dB")
    b = o["beyond_bound"]
    if b == "exact":
        say("out_stage_beyond_first_db", o["beyond_first_db"], "{:.3f}")
    elif b == "lower":
        say("out_stage_beyond_first_min_db", o["beyond_first_db"], "{:.3f}")
        print("compress: out_stage_beyond_first_min_db is a lower bound (the output stage's own "
              "1 dB point lies beyond the top step)")
    elif b == "upper":
        say("out_stage_beyond_first_max_db", o["beyond_first_db"], "{:.3f}")
        print("compress: out_stage_beyond_first_max_db is an upper bound (neither stage ahead "
              "of the output stage reaches 1 dB within the steps)")


# ---------------------------------------------------------------- tran

TRAN_TONE_DBM, TRAN_TONE_ON_NS, TRAN_WINDOW_NS = -40.0, 22.0, 5.0


def post_tran(d):
    t, c = m.columns(os.path.join(d, "tran.txt"), ["vd", "isup", "vsup", "vref"])
    ts, amp = m.settle_time(t, c["vd"], F0, TRAN_WINDOW_NS * 1e-9, TRAN_TONE_ON_NS * 1e-9)
    gain = m.db20(amp / (m.dbm_to_emf_peak(TRAN_TONE_DBM) / 2))
    after = [i for i, ti in enumerate(t) if ti >= ts]
    p = sum(c["vsup"][i] * c["isup"][i] for i in after) / len(after)
    head = min(c["vsup"][i] - c["vref"][i] for i in after)
    say("settle_ns", ts * 1e9, "{:.1f}")
    say("gain_db", gain)
    say("pdc_mw", p * 1e3, "{:.3f}")
    say("iref_headroom_v", head)


# ---------------------------------------------------------------- rxtx

RXTX_RELEASE_NS = 201.0      # tx falls from 200 to 201 ns


def post_rxtx(d):
    t, c = m.columns(os.path.join(d, "rxtx.txt"), ["vd"])
    w = TRAN_WINDOW_NS * 1e-9
    rec, amp = m.recovery_time(t, c["vd"], F0, w, RXTX_RELEASE_NS * 1e-9)
    rec1, _ = m.recovery_time(t, c["vd"], F0, w, RXTX_RELEASE_NS * 1e-9, tol_db=1.0)
    say("recovery_ns", rec * 1e9, "{:.1f}")
    say("recovery_1db_ns", rec1 * 1e9, "{:.1f}")
    say("gain_db", m.db20(amp / (m.dbm_to_emf_peak(TRAN_TONE_DBM) / 2)))


# ---------------------------------------------------------------- stab

def post_stab(d):
    """mu, least over the codes, at each frequency of the sweep; the least of those, where it
    lies, and whether it lies at the sweep's top end (mu still falling there: design review C1)."""
    worst, per_f = None, None
    for k in range(8):
        f, a = m.columns(os.path.join(d, f"stab_p1_{bits(k)}.txt"), ["v(ant)", "vd"])
        f2, b = m.columns(os.path.join(d, f"stab_p2_{bits(k)}.txt"), ["v(ant)", "vd"])
        if f2 != f:
            raise m.MeasureError("the two drives' sweeps differ")
        if per_f is None:
            per_f, freqs = [None] * len(f), f
        elif f != freqs:
            raise m.MeasureError("the codes' sweeps differ")
        for i, fi in enumerate(f):
            w = 2 * math.pi * fi
            mu = m.rollett_mu(a["v(ant)"][i], b["v(ant)"][i], a["vd"][i], b["vd"][i],
                              y_term1=1 / 50.0, y_term2=1 / 60.0 + 1j * w * 50e-15)
            per_f[i] = mu if per_f[i] is None else min(per_f[i], mu)
            if worst is None or mu < worst[0]:
                worst = (mu, fi, k)
    if len(freqs) < 3:
        raise m.MeasureError("the sweep has fewer than three points")
    at_top = worst[1] == freqs[-1]
    say("mu_min", worst[0])
    say("mu_min_ghz", worst[1] / 1e9, "{:.3f}")
    say("mu_min_code", worst[2], "{:d}")
    say("mu_sweep_top_ghz", freqs[-1] / 1e9, "{:.3f}")
    say("mu_min_at_top", 1 if at_top else 0, "{:d}")
    if at_top:
        print("stab: the least mu lies at the sweep's top end, %.3f GHz, where it is still falling "
              "(%.4f one point below); the coils' lumped model (no self-resonance) bounds what the "
              "sweep's top means" % (freqs[-1] / 1e9, per_f[-2]))
    else:
        print("stab: the least mu lies inside the sweep, at %.3f GHz; it rises again to %.4f at "
              "the top end, %.3f GHz" % (worst[1] / 1e9, per_f[-1], freqs[-1] / 1e9))


BENCHES = {"ac": post_ac, "aclg": post_aclg, "lgstep": post_lgstep, "lgsettle": post_lgsettle,
           "noise": post_noise, "noiseshare": post_noiseshare, "iso": post_iso, "txsig": post_txsig, "p1db": post_p1db,
           "compress": post_compress,
           "tran": post_tran, "rxtx": post_rxtx, "stab": post_stab}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"Error: usage: post.py {{{'|'.join(BENCHES)}}} [DIR]")
        return 2
    d = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR")
    if not d:
        print("Error: no run folder (SIGNOFF_DIR unset and no DIR given)")
        return 2
    try:
        BENCHES[argv[1]](d)
    except m.MeasureError as e:
        print(f"Error: {argv[1]}: {e}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
