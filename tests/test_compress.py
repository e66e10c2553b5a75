"""Tests of the compression budget's measurement (benches/lnameas.py stage_compression and
out_stage_margins, benches/post.py compress).

The signals are made here: three stages in a chain, each a linear gain or a limiter of known
gain G and limit L on the tone's amplitude, L tanh(G a / L) (its own compression
-20 log10(tanh(x) / x) at x = G a / L, 1 dB at x = 0.6125). Each case's answers are worked out
below from those curves alone (an inverse through the chain for each stage's own 1 dB point, a
root of the summed compressions for the whole LNA's P1dB), not by the code under test. The
stages' order is swapped (each of the three stages first in turn, at unequal levels), a stage
that never reaches 1 dB is named as such, and missing, garbled or short input fails.
The waveform files are made at test time with the deck's timing (benches/blocks/lna_compress.sp).
"""

import math
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lnameas as m  # noqa: E402
from tests import test_meas  # noqa: E402

POST = os.path.join(ROOT, "benches", "post.py")
PINS = list(range(-40, -4))           # the deck's 36 steps, -40 to -5 dBm
ONE_DB = 10 ** (-1 / 20.0)


def db(x):
    return 10 ** (x / 20.0)


def bisect(f, lo, hi, n=200):
    """A root of f between lo and hi, where f changes sign."""
    flo = f(lo)
    if (flo > 0) == (f(hi) > 0):
        raise ValueError("no sign change")
    for _ in range(n):
        mid = 0.5 * (lo + hi)
        fm = f(mid)
        if (fm > 0) == (flo > 0):
            lo, flo = mid, fm
        else:
            hi = mid
    return 0.5 * (lo + hi)


def dbm_of_incident(a):
    """The inverse of the incident wave's peak: P = 10 log10(10 A^2) dBm (50 ohm)."""
    return 10.0 * math.log10(10.0 * a * a)


class Chain:
    """Three stages, each (gain in dB, limit in V peak or None for a linear stage)."""

    def __init__(self, stages):
        self.stages = [(db(g), lim) for g, lim in stages]
        # the measurement's small-signal gain is the mean of the first three steps' gains, so
        # each stage's compression is counted from its mean compression there (0.01-0.13 dB)
        self.ref = [sum(self.own_cmp(s, m.incident_peak(p)) for p in PINS[:3]) / 3
                    for s in range(3)]

    def amps(self, a):
        out = [a]
        for g, lim in self.stages:
            x = out[-1]
            out.append(g * x if lim is None else lim * math.tanh(g * x / lim))
        return out

    def own_cmp(self, s, a_inc):
        """Stage s's own compression (dB) at an incident amplitude, from its tanh alone."""
        g, lim = self.stages[s]
        if lim is None:
            return 0.0
        x = g * self.amps(a_inc)[s] / lim
        return -20.0 * math.log10(math.tanh(x) / x)

    def cmp(self, s, a_inc):
        return self.own_cmp(s, a_inc) - self.ref[s]

    def own_p1db(self, s):
        """Stage s's own 1 dB point (dBm), by inverting the chain from its input amplitude:
        tanh(x) / x = 10^(-(1 + ref) / 20) gives x, its input x L / G, and each stage ahead
        a = (L / G) atanh(out / L) (or out / G). None where it lies beyond the top step."""
        g, lim = self.stages[s]
        if lim is None:
            return None
        level = db(-(1.0 + self.ref[s]))
        x = bisect(lambda u: math.tanh(u) / u - level, 1e-3, 5.0)
        a = x * lim / g
        for j in range(s - 1, -1, -1):
            gj, lj = self.stages[j]
            if lj is not None and a >= lj:
                return None
            a = a / gj if lj is None else lj / gj * math.atanh(a / lj)
        p = dbm_of_incident(a)
        return p if p <= PINS[-1] else None

    def p1db(self):
        """The whole LNA's input P1dB: the stages' compressions add to 1 dB."""
        a = bisect(lambda x: sum(self.cmp(s, x) for s in range(3)) - 1.0,
                   m.incident_peak(PINS[0]), m.incident_peak(PINS[-1]))
        return dbm_of_incident(a), [self.cmp(s, a) for s in range(3)]

    def step_amps(self):
        per = [self.amps(m.incident_peak(p)) for p in PINS]
        return [[row[i] for row in per] for i in range(4)]


# the cases (stage 1 at 27 dB, the pair at -4.3 dB, the followers at -5.5 dB, as in the LNA)
# Worked from the curves (1 dB points, dBm):
#   PAIR_FIRST: stage 1 linear; pair -25.59, out -20.44; P1dB -27.38 with 0.665 dB in the
#               pair and 0.335 dB in the output stage; margin 6.94 dB, beyond the pair 5.15 dB
#   OUT_FIRST:  stage 1 linear; out -28.96, pair -23.74; P1dB -30.06 with 0.223 and 0.777 dB;
#               margin 1.11 dB, beyond the pair -5.22 dB (the plan's line fails)
#   IN_FIRST:   in -22.07, out -19.13, pair -17.37; P1dB -25.88 with 0.423, 0.237, 0.339 dB
#   OUT_NEVER:  stage 1 and the output stage linear; pair -25.59, the P1dB itself
PAIR_FIRST = [(27.0, None), (-4.3, 0.36), (-5.5, 0.25)]
OUT_FIRST = [(27.0, None), (-4.3, 0.45), (-5.5, 0.12)]
IN_FIRST = [(27.0, 0.9), (-4.3, 0.7), (-5.5, 0.3)]
OUT_NEVER = [(27.0, None), (-4.3, 0.36), (-5.5, None)]

# the deck's grid and stimulus (benches/blocks/lna_compress.sp)
DT = 25.6148e-12
T_STOP = 360e-9
F0 = 2.44e9


def deck_env(t, start_dbm=-40):
    """The deck's Benv: the EMF's peak at time t."""
    k = math.floor(t / 10e-9)
    lvl = start_dbm + min(35, max(0, k - 1 + min(1, (t - 10e-9 * k) / 1e-9)))
    return 0.632456 * 10 ** (lvl / 20.0) * min(1, t / 1e-9)


def write_run(folder, chain, t_stop=T_STOP, start_dbm=-40, garble_row=None, names=None):
    """compress.txt as the deck writes it: vinc (EMF / 2), vtank (with the tank's DC of
    1.78 V), vdr and vd, each the chain's amplitude at the tone, each with its own phase."""
    names = names or ["vinc", "vtank", "vdr", "vd"]
    phases = [0.0, 0.7, 2.1, -1.2]
    dc = [0.0, 1.78, -0.003, -0.0016]
    n = int(round(t_stop / DT)) + 1
    with open(os.path.join(folder, "compress.txt"), "w") as f:
        f.write(" time " + " ".join(names) + "\n")
        for i in range(n):
            t = i * DT
            a = chain.amps(deck_env(t, start_dbm) / 2.0)
            w = 2 * math.pi * F0 * t
            cells = [f"{t:.10e}"] + [f"{dc[j] + a[j] * math.sin(w + phases[j]):.10e}"
                                     for j in range(4)]
            if i == garble_row:
                cells[2] = "0.12x4"
            f.write(" " + " ".join(cells) + "\n")


def run_post(folder):
    """post.py compress on a folder, read by test_meas's reader of printed figures"""
    return test_meas.run_post("compress", folder)


class StageCompression(unittest.TestCase):
    """lnameas.stage_compression on each step's amplitudes from the chains above."""

    def check(self, stages, first):
        c = Chain(stages)
        r = m.stage_compression(PINS, c.step_amps())
        p1, at = c.p1db()
        self.assertAlmostEqual(r["ip1db_dbm"], p1, delta=0.1)
        for s in range(3):
            self.assertAlmostEqual(r["cmp_at_p1db_db"][s], at[s], delta=0.02,
                                   msg=f"stage {s + 1}")
            want = c.own_p1db(s)
            if want is None:
                self.assertIsNone(r["p1db_stage_dbm"][s], f"stage {s + 1}")
            else:
                self.assertAlmostEqual(r["p1db_stage_dbm"][s], want, delta=0.1,
                                       msg=f"stage {s + 1}")
        # the stages' gains and compressions add up to the whole LNA's
        for k in (0, 15, 35):
            self.assertAlmostEqual(sum(r["gain_db"][s][k] for s in range(3)),
                                   r["lna_gain_db"][k], places=9)
        self.assertAlmostEqual(sum(r["cmp_at_p1db_db"]), 1.0, places=6)
        self.assertEqual(r["first"], first)
        return c, r

    def test_pair_first(self):
        c, r = self.check(PAIR_FIRST, 2)
        # the figures worked by hand (module comment), against a factor of 2 or a swap
        self.assertAlmostEqual(r["ip1db_dbm"], -27.38, delta=0.1)
        self.assertAlmostEqual(r["cmp_at_p1db_db"][1], 0.665, delta=0.02)
        self.assertAlmostEqual(r["cmp_at_p1db_db"][2], 0.335, delta=0.02)
        self.assertAlmostEqual(r["p1db_stage_dbm"][1], -25.59, delta=0.1)
        self.assertAlmostEqual(r["p1db_stage_dbm"][2], -20.44, delta=0.1)
        self.assertIsNone(r["p1db_stage_dbm"][0])          # a linear stage: never 1 dB
        self.assertAlmostEqual(r["gain_ss_db"][0], 27.0, places=6)
        self.assertAlmostEqual(r["gain_ss_db"][1], -4.3 - c.ref[1], places=6)
        o = m.out_stage_margins(r)
        self.assertEqual((o["margin_bound"], o["beyond_bound"]), ("exact", "exact"))
        self.assertAlmostEqual(o["margin_db"], 6.94, delta=0.1)
        self.assertAlmostEqual(o["beyond_first_db"], 5.15, delta=0.1)

    def test_out_first(self):
        _, r = self.check(OUT_FIRST, 3)
        self.assertAlmostEqual(r["ip1db_dbm"], -30.06, delta=0.1)
        self.assertAlmostEqual(r["cmp_at_p1db_db"][1], 0.223, delta=0.02)
        self.assertAlmostEqual(r["cmp_at_p1db_db"][2], 0.777, delta=0.02)
        self.assertAlmostEqual(r["p1db_stage_dbm"][1], -23.74, delta=0.1)
        self.assertAlmostEqual(r["p1db_stage_dbm"][2], -28.96, delta=0.1)
        o = m.out_stage_margins(r)
        self.assertAlmostEqual(o["margin_db"], 1.11, delta=0.1)
        self.assertAlmostEqual(o["beyond_first_db"], -5.22, delta=0.1)   # negative: out first

    def test_in_first(self):
        _, r = self.check(IN_FIRST, 1)
        self.assertAlmostEqual(r["p1db_stage_dbm"][0], -22.07, delta=0.1)
        self.assertAlmostEqual(r["p1db_stage_dbm"][1], -17.37, delta=0.1)
        self.assertAlmostEqual(r["p1db_stage_dbm"][2], -19.13, delta=0.1)
        self.assertAlmostEqual(r["ip1db_dbm"], -25.88, delta=0.1)
        o = m.out_stage_margins(r)
        self.assertAlmostEqual(o["beyond_first_db"], -19.13 + 22.07, delta=0.1)

    def test_out_never_is_a_lower_bound(self):
        c, r = self.check(OUT_NEVER, 2)
        self.assertIsNone(r["p1db_stage_dbm"][2])
        self.assertAlmostEqual(r["cmp_top_db"][2], 0.0, places=9)
        self.assertAlmostEqual(r["cmp_top_db"][1], c.cmp(1, m.incident_peak(-5)), places=6)
        o = m.out_stage_margins(r)
        self.assertEqual((o["margin_bound"], o["beyond_bound"]), ("lower", "lower"))
        self.assertAlmostEqual(o["margin_db"], -5.0 - r["ip1db_dbm"], places=9)
        self.assertAlmostEqual(o["beyond_first_db"], -5.0 - r["p1db_stage_dbm"][1], places=9)

    def test_out_first_alone_is_an_upper_bound(self):
        # only the output stage reaches 1 dB: the stages ahead lie beyond the top step
        _, r = self.check([(27.0, None), (-4.3, None), (-5.5, 0.12)], 3)
        o = m.out_stage_margins(r)
        self.assertEqual(o["beyond_bound"], "upper")
        self.assertAlmostEqual(o["beyond_first_db"], r["p1db_stage_dbm"][2] + 5.0, places=9)

    def test_whole_p1db_is_p1db_rule(self):
        c = Chain(PAIR_FIRST)
        amps = c.step_amps()
        r = m.stage_compression(PINS, amps)
        ip1, gss = m.p1db(PINS, [m.db20(o / i) for o, i in zip(amps[3], amps[0])])
        self.assertEqual(r["ip1db_dbm"], ip1)
        self.assertEqual(r["lna_gain_ss_db"], gss)

    def test_no_stage_reaching_1db_fails(self):
        # each stage loses 0.45 dB at the top step (0.45 x 10^((P + 5) / 10)): the LNA reaches
        # 1 dB near -8.5 dBm, no stage alone does, so none can be named first
        amps = [[m.incident_peak(p) for p in PINS]]
        for g in (27.0, -4.3, -5.5):
            amps.append([a * db(g - 0.45 * 10 ** ((p + 5) / 10.0))
                         for a, p in zip(amps[-1], PINS)])
        with self.assertRaises(m.MeasureError) as e:
            m.stage_compression(PINS, amps)
        self.assertIn("cannot be named", str(e.exception))

    def test_never_compressing_fails(self):
        c = Chain([(27.0, None), (-4.3, None), (-5.5, None)])
        with self.assertRaises(m.MeasureError):
            m.stage_compression(PINS, c.step_amps())

    def test_too_few_or_bad_steps_fail(self):
        amps = Chain(PAIR_FIRST).step_amps()
        with self.assertRaises(m.MeasureError):
            m.stage_compression(PINS[:4], [a[:4] for a in amps])          # too few steps
        with self.assertRaises(m.MeasureError):
            m.stage_compression(PINS, [a[:-1] for a in amps])             # one step short
        with self.assertRaises(m.MeasureError):
            m.stage_compression(PINS, amps[:3])                           # a signal missing
        with self.assertRaises(m.MeasureError):
            m.stage_compression(PINS[::-1], amps)                         # falling steps
        bad = [list(a) for a in amps]
        bad[2][7] = 0.0
        with self.assertRaises(m.MeasureError):
            m.stage_compression(PINS, bad)                                # no tone at a step
        bad[2][7] = float("nan")
        with self.assertRaises(m.MeasureError):
            m.stage_compression(PINS, bad)


class PostCompress(test_meas.Folder):
    """post.py compress on waveform files with the deck's timing."""

    def test_pair_first_figures(self):
        c = Chain(PAIR_FIRST)
        write_run(self.dir, c)
        rc, f, out = run_post(self.dir)
        self.assertEqual(rc, 0, out)
        p1, at = c.p1db()
        self.assertAlmostEqual(f["ip1db_dbm"], p1, delta=0.1)
        self.assertAlmostEqual(f["cmp_in_at_p1db_db"], at[0], delta=0.02)
        self.assertAlmostEqual(f["cmp_pair_at_p1db_db"], at[1], delta=0.02)
        self.assertAlmostEqual(f["cmp_out_at_p1db_db"], at[2], delta=0.02)
        self.assertAlmostEqual(f["p1db_pair_stage_dbm"], c.own_p1db(1), delta=0.1)
        self.assertAlmostEqual(f["p1db_out_stage_dbm"], c.own_p1db(2), delta=0.1)
        self.assertNotIn("p1db_in_stage_dbm", f)
        self.assertIn("stage 1 (in: incident to tank", out)
        self.assertIn("did not compress by 1 dB within the steps", out)
        self.assertEqual(f["cmp_first_stage"], 2)
        self.assertAlmostEqual(f["p1db_first_stage_dbm"], c.own_p1db(1), delta=0.1)
        self.assertAlmostEqual(f["out_stage_margin_db"], c.own_p1db(2) - p1, delta=0.1)
        self.assertAlmostEqual(f["out_stage_beyond_first_db"], c.own_p1db(2) - c.own_p1db(1),
                               delta=0.1)
        self.assertAlmostEqual(f["gain_in_ss_db"], 27.0, delta=0.01)
        self.assertAlmostEqual(f["gain_out_ss_db"], -5.5 - c.ref[2], delta=0.01)
        self.assertAlmostEqual(f["gain_ss_db"], 17.2 - sum(c.ref), delta=0.01)
        self.assertEqual(f["top_step_dbm"], -5.0)
        self.assertEqual(sum(1 for ln in out.splitlines() if ln.startswith("compress step")), 36)

    def test_out_first_figures(self):
        c = Chain(OUT_FIRST)
        write_run(self.dir, c)
        rc, f, out = run_post(self.dir)
        self.assertEqual(rc, 0, out)
        self.assertEqual(f["cmp_first_stage"], 3)
        self.assertAlmostEqual(f["p1db_out_stage_dbm"], -28.96, delta=0.1)
        self.assertAlmostEqual(f["p1db_pair_stage_dbm"], -23.74, delta=0.1)
        self.assertAlmostEqual(f["out_stage_beyond_first_db"], -5.22, delta=0.1)

    def test_out_never_prints_a_lower_bound(self):
        c = Chain(OUT_NEVER)
        write_run(self.dir, c)
        rc, f, out = run_post(self.dir)
        self.assertEqual(rc, 0, out)
        self.assertNotIn("p1db_out_stage_dbm", f)
        self.assertNotIn("out_stage_margin_db", f)
        self.assertNotIn("out_stage_beyond_first_db", f)
        self.assertAlmostEqual(f["out_stage_margin_min_db"], -5.0 - f["ip1db_dbm"], places=2)
        self.assertAlmostEqual(f["cmp_out_at_top_db"], 0.0, delta=0.005)
        self.assertIn("out_stage_margin_min_db is a lower bound", out)
        self.assertIn("stage 3 (out", out)

    def test_missing_file_fails(self):
        rc, _, out = run_post(self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)

    def test_garbled_line_fails(self):
        write_run(self.dir, Chain(PAIR_FIRST), garble_row=5000)
        rc, _, out = run_post(self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("not a number", out)

    def test_too_few_steps_fail(self):
        # the run stops at 200 ns: 20 of the 36 steps
        write_run(self.dir, Chain(PAIR_FIRST), t_stop=200e-9)
        rc, _, out = run_post(self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("before its last step", out)

    def test_steps_not_the_decks_fail(self):
        # a deck whose steps start 1 dB higher than post.py's
        write_run(self.dir, Chain(PAIR_FIRST), start_dbm=-39)
        rc, _, out = run_post(self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("the deck's steps are not these", out)

    def test_missing_vector_fails(self):
        write_run(self.dir, Chain(PAIR_FIRST), names=["vinc", "vtank", "vdrains", "vd"])
        rc, _, out = run_post(self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("no vector vdr", out)


if __name__ == "__main__":
    unittest.main()
