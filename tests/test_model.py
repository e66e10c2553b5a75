"""Tests of the model's fits and its parameter files (benches/lnameas.py, tools/model_params.py,
benches/model.py).

Known answers made here from their definitions: a one-pole bandpass curve (its peak and 3 dB
bandwidth), a compression run from a known cubic and soft limit (a1, a3, vsat and the P1dB they
give), the IIP3 of a cubic of known coefficients, the model's worst gain error over codes with
unequal errors in both orders and both signs, a whole run folder made from known curves, and the
parameter file written and read back. Missing and garbled inputs must fail. No test here checks
what signoff checks.
"""

import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import lnameas as m  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "tools"))
import model_params as mp  # noqa: E402

GRID = [2.0e9 + 2e6 * i for i in range(451)]      # the ac bench's main sweep
K1DB = 1 - 10 ** (-1 / 20)


def onepole_db(f, f0, g0, bw):
    """A one-pole bandpass written out here: |H|^2 = G^2 / (1 + (2 (f - f0) / bw)^2)."""
    return g0 - 10 * math.log10(1 + (2 * (f - f0) / bw) ** 2)


def amp_of(p_dbm):
    """Incident wave peak for an available power: P = A^2 / (2 x 50 ohm)."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (p_dbm / 10))


def true_m(a, a1, a3, vsat):
    """The interface's AM-AM written out here, independent of lnameas.soft_limit."""
    ak = math.sqrt(K1DB * a1 / a3)
    if a <= ak:
        return a1 * a - a3 * a ** 3
    mk = a1 * ak - a3 * ak ** 3
    sk = a1 - 3 * a3 * ak ** 2
    return mk + (vsat - mk) * math.tanh(sk * (a - ak) / (vsat - mk))


def compression_run(a1, p1_true, vsat_over_mk, pins=range(-40, -9)):
    """Steps and gains (dB) of a known cubic with its soft limit: the knee at p1_true."""
    ak = amp_of(p1_true)
    a3 = K1DB * a1 / ak ** 2
    mk = a1 * ak - a3 * ak ** 3
    vsat = vsat_over_mk * mk
    pins = list(pins)
    gains = [20 * math.log10(true_m(amp_of(p), a1, a3, vsat) / amp_of(p)) for p in pins]
    return pins, gains, a3, vsat


class Bandpass(unittest.TestCase):
    """A code's peak and 3 dB bandwidth on a one-pole curve of known f0, g0 and bw."""

    def test_peak_and_bandwidth(self):
        f0, g0, bw = 2.4513e9, 16.2, 0.318e9
        g = [onepole_db(f, f0, g0, bw) for f in GRID]
        fp, gp = m.peak(GRID, g)
        lo, hi = m.bandwidth_3db(GRID, g)
        self.assertAlmostEqual(fp / 1e6, f0 / 1e6, delta=0.5)
        self.assertAlmostEqual(gp, g0, delta=0.005)
        self.assertAlmostEqual((hi - lo) / bw, 1.0, delta=0.002)
        # each edge on its own side, half the bandwidth out (catches swapped sides or 2x)
        self.assertAlmostEqual((f0 - lo) / 1e6, bw / 2e6, delta=0.5)
        self.assertAlmostEqual((hi - f0) / 1e6, bw / 2e6, delta=0.5)

    def test_narrow_band_between_grid_points(self):
        f0, g0, bw = 2.3137e9, 13.0, 41e6
        g = [onepole_db(f, f0, g0, bw) for f in GRID]
        lo, hi = m.bandwidth_3db(GRID, g)
        self.assertAlmostEqual((hi - lo) / bw, 1.0, delta=0.03)

    def test_side_outside_the_sweep_fails(self):
        g = [onepole_db(f, 2.80e9, 15.0, 0.40e9) for f in GRID]     # upper edge at 3.0 GHz
        with self.assertRaisesRegex(m.MeasureError, "above"):
            m.bandwidth_3db(GRID, g)
        g = [onepole_db(f, 2.10e9, 15.0, 0.40e9) for f in GRID]     # lower edge at 1.9 GHz
        with self.assertRaisesRegex(m.MeasureError, "below"):
            m.bandwidth_3db(GRID, g)

    def test_garbled_and_short_curves_fail(self):
        g = [onepole_db(f, 2.45e9, 15.0, 0.3e9) for f in GRID]
        g[100] = float("nan")
        with self.assertRaises(m.MeasureError):
            m.bandwidth_3db(GRID, g)
        with self.assertRaises(m.MeasureError):
            m.bandwidth_3db(GRID[:2], [1.0, 2.0])
        with self.assertRaises(m.MeasureError):
            m.bandwidth_3db(GRID[:3], [1.0, 2.0])

    def test_onepole_gain(self):
        self.assertAlmostEqual(m.onepole_gain_db(2.5e9, 2.5e9, 16.0, 0.3e9), 16.0, places=9)
        self.assertAlmostEqual(m.onepole_gain_db(2.65e9, 2.5e9, 16.0, 0.3e9),
                               16.0 - 10 * math.log10(2), places=9)
        self.assertAlmostEqual(m.onepole_gain_db(2.2e9, 2.5e9, 16.0, 0.3e9),
                               16.0 - 10 * math.log10(5), places=9)
        with self.assertRaises(m.MeasureError):
            m.onepole_gain_db(2.2e9, 2.5e9, 16.0, 0.0)


class Compression(unittest.TestCase):
    """a1, a3 and vsat from a compression run of a known cubic and soft limit."""

    def test_soft_limit_shape(self):
        a1, a3, vsat = 6.0, 1200.0, 0.2
        ak = math.sqrt(K1DB * a1 / a3)
        mk = a1 * ak * 10 ** (-1 / 20)
        # the cubic's 1 dB point is the knee
        self.assertAlmostEqual(m.db20(m.soft_limit(ak, a1, a3, vsat) / (a1 * ak)), -1.0, places=9)
        # value and slope run on through the knee
        e = ak * 1e-6
        below = (m.soft_limit(ak, a1, a3, vsat) - m.soft_limit(ak - e, a1, a3, vsat)) / e
        above = (m.soft_limit(ak + e, a1, a3, vsat) - m.soft_limit(ak, a1, a3, vsat)) / e
        self.assertAlmostEqual(below, a1 - 3 * a3 * ak * ak, delta=1e-3)
        self.assertAlmostEqual(above, a1 - 3 * a3 * ak * ak, delta=1e-3)
        # far above, the output stands at vsat
        self.assertAlmostEqual(m.soft_limit(100 * ak, a1, a3, vsat), vsat, places=9)
        self.assertAlmostEqual(m.soft_limit(0.01 * ak, a1, a3, vsat) / (0.01 * ak), a1, delta=1e-3)
        with self.assertRaises(m.MeasureError):
            m.soft_limit(2 * ak, a1, a3, 0.99 * mk)
        with self.assertRaises(m.MeasureError):
            m.soft_limit(2 * ak, a1, -a3, vsat)

    def test_fit_recovers_a1_a3_vsat(self):
        a1 = 6.3
        pins, gains, a3, vsat = compression_run(a1, -23.0, 1.5)
        fit = m.compression_fit(pins, gains, -23.0)
        self.assertAlmostEqual(fit["a1"] / a1, 1.0, delta=0.005)
        self.assertAlmostEqual(fit["a3"] / a3, 1.0, delta=0.01)
        self.assertAlmostEqual(fit["vsat_v"] / vsat, 1.0, delta=0.01)
        self.assertLess(fit["rms_db"], 0.03)
        self.assertEqual(fit["n_fit"], 13)                      # -22 .. -10 dBm
        # the P1dB the fitted cubic gives: its knee, 1 dB below a1 A, at -23 dBm
        self.assertAlmostEqual(10 * math.log10(10 * fit["ak_v"] ** 2), -23.0, delta=1e-9)
        self.assertAlmostEqual(m.db20(m.soft_limit(fit["ak_v"], fit["a1"], fit["a3"], fit["vsat_v"])
                                      / (fit["a1"] * fit["ak_v"])), -1.0, delta=1e-9)
        # the stepped run's own P1dB (interpolated between 1 dB steps) lies near the knee
        self.assertAlmostEqual(m.p1db(pins, gains)[0], -23.0, delta=0.15)

    def test_fit_other_knee(self):
        a1 = 2.0
        pins, gains, a3, vsat = compression_run(a1, -17.4, 3.0)
        fit = m.compression_fit(pins, gains, -17.4)
        self.assertAlmostEqual(fit["a1"] / a1, 1.0, delta=0.005)
        self.assertAlmostEqual(fit["a3"] / a3, 1.0, delta=0.01)
        self.assertAlmostEqual(fit["vsat_v"] / vsat, 1.0, delta=0.01)

    def test_no_saturation_fails(self):
        # steps above P1dB stay 1 dB down: no finite vsat compresses that little
        pins = list(range(-40, -9))
        gains = [16.0 if p < -23 else 15.0 for p in pins]
        gains[17] = 15.5
        with self.assertRaisesRegex(m.MeasureError, "bound"):
            m.compression_fit(pins, gains, -23.0)

    def test_garbled_and_missing_fail(self):
        pins, gains, _, _ = compression_run(6.3, -23.0, 1.5)
        bad = list(gains)
        bad[20] = float("nan")
        with self.assertRaises(m.MeasureError):
            m.compression_fit(pins, bad, -23.0)
        with self.assertRaises(m.MeasureError):
            m.compression_fit(pins[:4], gains[:4], -23.0)               # too few steps
        with self.assertRaises(m.MeasureError):
            m.compression_fit(pins[::-1], gains[::-1], -23.0)           # falling steps
        with self.assertRaises(m.MeasureError):
            m.compression_fit(pins, gains, -5.0)                        # P1dB beyond the run
        with self.assertRaises(m.MeasureError):
            m.compression_fit(pins, gains, -10.5)                       # one step above it


class Iip3(unittest.TestCase):
    def test_known_cubic(self):
        # A^2 = a1 / a3 = 0.01 V^2: 10 log10(10 x 0.01) = -10 dBm
        self.assertAlmostEqual(m.iip3_dbm(10.0, 1000.0), -10.0, places=9)
        self.assertAlmostEqual(m.iip3_dbm(4.0, 0.04), 30.0, places=9)

    def test_iip3_sits_9_64_db_over_the_cubics_p1db(self):
        pins, gains, a3, _ = compression_run(6.3, -23.0, 1.5)
        fit = m.compression_fit(pins, gains, -23.0)
        self.assertAlmostEqual(m.iip3_dbm(fit["a1"], fit["a3"]),
                               -23.0 - 10 * math.log10(K1DB), delta=1e-6)
        self.assertAlmostEqual(-10 * math.log10(K1DB), 9.636, delta=0.001)

    def test_bad_coefficients_fail(self):
        for a1, a3 in ((10.0, 0.0), (10.0, -5.0), (0.0, 5.0), (float("nan"), 5.0)):
            with self.assertRaises(m.MeasureError):
                m.iip3_dbm(a1, a3)


class GainErr(unittest.TestCase):
    """|model - transistor| at 2.44 GHz, worst over codes."""

    def test_worst_in_both_orders(self):
        mo, tr = [10.0, 12.0, 14.0], [10.9, 12.2, 14.1]
        self.assertEqual(m.gain_err(mo, tr)[1], 0)
        self.assertAlmostEqual(m.gain_err(mo, tr)[0], 0.9, places=9)
        self.assertEqual(m.gain_err(mo[::-1], tr[::-1])[1], 2)
        self.assertAlmostEqual(m.gain_err(mo[::-1], tr[::-1])[0], 0.9, places=9)

    def test_sign(self):
        # the model below the transistors by 0.8 dB at code 0, above by 0.5 at code 1
        self.assertEqual(m.gain_err([15.2, 16.5], [16.0, 16.0])[1], 0)
        self.assertAlmostEqual(m.gain_err([15.2, 16.5], [16.0, 16.0])[0], 0.8, places=9)
        # the model above by 0.8 at code 0, below by 0.5 at code 1
        self.assertAlmostEqual(m.gain_err([16.8, 15.5], [16.0, 16.0])[0], 0.8, places=9)
        self.assertEqual(m.gain_err([16.8, 15.5], [16.0, 16.0])[1], 0)
        # above by 0.3 at code 0 and below by 0.6 at code 1: the larger magnitude wins
        self.assertEqual(m.gain_err([16.3, 15.4], [16.0, 16.0])[1], 1)

    def test_missing_and_garbled_fail(self):
        with self.assertRaises(m.MeasureError):
            m.gain_err([1.0, 2.0], [1.0])
        with self.assertRaises(m.MeasureError):
            m.gain_err([], [])
        with self.assertRaises(m.MeasureError):
            m.gain_err([1.0, float("nan")], [1.0, 2.0])
        with self.assertRaises(m.MeasureError):
            m.gain_err([1.0, 2.0], [float("inf"), 2.0])


def known_params(corner_index=0):
    p = {"fc_hz": 2.44e9, "nf_db": 2.5 + corner_index, "iso_db": 87.0 + corner_index,
         "a1": 6.3, "a3": 1390.0, "vsat_v": 0.186, "p1db_dbm": -23.05}
    for k in range(8):
        p[f"f0_c{k}_hz"] = 2.55e9 - 33e6 * k + 7e6 * corner_index
        p[f"g0_c{k}_db"] = 16.3 - 0.03 * k - 0.5 * corner_index
        p[f"bw_c{k}_hz"] = 338e6 - 4e6 * k
    return p


class ParamFile(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="modelparams-")
        self.path = os.path.join(self.dir, "lna_tt.txt")

    def tearDown(self):
        shutil.rmtree(self.dir, ignore_errors=True)

    def text(self):
        with open(self.path) as f:
            return f.read()

    def put(self, text):
        with open(self.path, "w") as f:
            f.write(text)

    def test_round_trip(self):
        p = known_params()
        p["a3"] = 1386.990563123
        mp.write_params(self.path, p, ["generated: a test", "second line"])
        lines = self.text().splitlines()
        self.assertEqual(lines[:2], ["# generated: a test", "# second line"])
        self.assertEqual([ln.split()[0] for ln in lines[2:]], mp.KEYS)
        back = mp.read_params(self.path)
        self.assertEqual(set(back), set(mp.KEYS))
        for k in mp.KEYS:
            self.assertAlmostEqual(back[k] / p[k], 1.0, delta=1e-9, msg=k)

    def test_writer_refuses_missing_unknown_and_nan(self):
        p = known_params()
        del p["vsat_v"]
        with self.assertRaises(m.MeasureError):
            mp.write_params(self.path, p, [])
        p = known_params()
        p["gain_db"] = 1.0
        with self.assertRaises(m.MeasureError):
            mp.write_params(self.path, p, [])
        p = known_params()
        p["a3"] = float("nan")
        with self.assertRaises(m.MeasureError):
            mp.write_params(self.path, p, [])
        self.assertFalse(os.path.exists(self.path))

    def test_reader_refuses_garbled(self):
        mp.write_params(self.path, known_params(), ["h"])
        good = self.text()
        cases = {
            "unknown key": good + "gain_db 3\n",
            "repeated": good + "a1 6.3\n",
            "missing": good.replace("vsat_v", "# vsat_v"),
            "unparsable": good.replace("a3 1390", "a3 13x90"),
            "three fields": good.replace("a3 1390", "a3 1390 V"),
        }
        for what, text in cases.items():
            self.put(text)
            with self.assertRaises(m.MeasureError, msg=what):
                mp.read_params(self.path)

    def test_reader_agrees_with_the_models_cases(self):
        # the model's own cases (tests/cases/lna_model_params_*.txt): its example set reads,
        # and every set that the model refuses is refused here too
        cases = os.path.join(ROOT, "tests", "cases")
        got = mp.read_params(os.path.join(cases, "lna_model_params_example.txt"))
        self.assertEqual(got["fc_hz"], 2.44e9)
        bad = sorted(f for f in os.listdir(cases) if f.startswith("lna_model_params_bad_"))
        self.assertGreaterEqual(len(bad), 6)
        for f in bad:
            with self.assertRaises(m.MeasureError, msg=f):
                mp.read_params(os.path.join(cases, f))

    def test_reader_refuses_low_vsat_and_bad_cubic(self):
        mp.write_params(self.path, known_params(), ["h"])
        good = self.text()
        for what, text in {"vsat below mk": good.replace("vsat_v 0.186", "vsat_v 0.1"),
                           "a3 negative": good.replace("a3 1390", "a3 -1390"),
                           "a1 negative": good.replace("a1 6.3", "a1 -6.3")}.items():
            self.put(text)
            with self.assertRaises(m.MeasureError, msg=what):
                mp.read_params(self.path)

    def test_reader_missing_file_fails(self):
        with self.assertRaises(m.MeasureError):
            mp.read_params(os.path.join(self.dir, "none.txt"))


class Generator(unittest.TestCase):
    """tools/model_params.py on a run folder made from known curves: each corner's one poles,
    a known compression run, nf and isolation from values.csv."""

    STEP_T = 25.6148e-12

    @classmethod
    def setUpClass(cls):
        cls.dir = tempfile.mkdtemp(prefix="modelgen-")
        cls.rundir = os.path.join(cls.dir, "runs")
        cls.want = {}
        os.makedirs(os.path.join(cls.rundir, "netlists"))
        for cell in ("lna_core", "lna_trsw"):
            with open(os.path.join(cls.rundir, "netlists", f"{cell}.spice"), "w") as f:
                f.write(f"* {cell}, extracted by Magic\n")
        vals = ["row,where,value,unit,netlist"]
        pins, gains, a3, vsat = compression_run(6.3, -23.0, 1.5)
        p1, _ = m.p1db(pins, gains)
        cls.comp = (a3, vsat, p1)
        cls.fit = m.compression_fit(pins, gains, round(p1, 3))
        for i, c in enumerate(mp.CORNERS):
            p = known_params(i)
            cls.want[c] = p
            q = dict(p, nf_db=13.5 + i, iso_db=85.0 + i)      # low gain: 17 dB less, 10 MHz up
            for k in range(8):
                q[f"f0_c{k}_hz"] = p[f"f0_c{k}_hz"] + 10e6
                q[f"g0_c{k}_db"] = p[f"g0_c{k}_db"] - 17.0
            cls.want[c + "_lowgain"] = q
            vals.append(f"nf,{c},{p['nf_db']},dB,schematic")
            vals.append(f"isolation,{c},{p['iso_db']},dB,schematic")
            vals.append(f"lg_nf,{c},{q['nf_db']},dB,schematic")
            d_lg = cls.folder("aclg", c)
            for k in range(8):
                write_curve(os.path.join(d_lg, f"aclg_main_{k >> 2 & 1}{k >> 1 & 1}{k & 1}.txt"),
                            q[f"f0_c{k}_hz"], q[f"g0_c{k}_db"], q[f"bw_c{k}_hz"])
            cls.folder("noiselg", c)
            d = cls.folder("p1dblg", c, log=f"ip1db_dbm = {p1:.3f}\ngain_ss_db = -1.0\n")
            cls.write_p1db(os.path.join(d, "p1db.txt"), pins, gains)
            d = cls.folder("ac", c)
            for k in range(8):
                name = f"ac_main_{k >> 2 & 1}{k >> 1 & 1}{k & 1}.txt"
                with open(os.path.join(d, name), "w") as f:
                    f.write(" frequency gd gd\n")
                    for fr in GRID:
                        g = 10 ** (onepole_db(fr, p[f"f0_c{k}_hz"], p[f"g0_c{k}_db"],
                                              p[f"bw_c{k}_hz"]) / 20)
                        f.write(f" {fr:.10e} {-g:.10e} {0.0:.10e}\n")   # a sign flip: |gd| counts
            cls.folder("noise", c)
            # iso's figures at the best code: receive 16.0 dB in high gain and 17 dB less in low
            # gain; the low-gain set's iso_db is low-gain receive over transmit with lowgain high
            # (lg_rx_tx_db), not high gain's receive over it (rx_tx_lg_db, 17 dB more)
            g_rx, g_rx_lg = 16.0 - 0.5 * i, -1.0 - 0.5 * i
            g_tx_lg = g_rx_lg - q["iso_db"]
            cls.folder("iso", c, log=(f"gain_rx_db = {g_rx}\nrx_tx_db = {p['iso_db']}\n"
                                      f"gain_tx_lg_db = {g_tx_lg}\nrx_tx_lg_db = {g_rx - g_tx_lg}\n"
                                      f"gain_rx_lg_db = {g_rx_lg}\n"
                                      f"lg_rx_tx_db = {g_rx_lg - g_tx_lg}\n"))
            d = cls.folder("p1db", c, log=f"ip1db_dbm = {p1:.3f}\ngain_ss_db = 16.0\n")
            cls.write_p1db(os.path.join(d, "p1db.txt"), pins, gains)
        with open(os.path.join(cls.rundir, "spec", "values.csv"), "w") as f:
            f.write("\n".join(vals) + "\n")

    @classmethod
    def folder(cls, bench, corner, log="x = 1\n"):
        d = os.path.join(cls.rundir, "spec", bench, corner)
        os.makedirs(d)
        with open(os.path.join(d, "post.log"), "w") as f:
            f.write(log)
        return d

    @classmethod
    def write_p1db(cls, path, pins, gains):
        """The deck's output: each 10 ns step a 2.44 GHz tone of the step's output amplitude."""
        n = int(310e-9 / cls.STEP_T)
        with open(path, "w") as f:
            f.write(" time vd\n")
            for i in range(n + 1):
                t = i * cls.STEP_T
                k = min(int(t / 10e-9), len(pins) - 1)
                a = amp_of(pins[k]) * 10 ** (gains[k] / 20)
                f.write(f" {t:.10e} {a * math.sin(2 * math.pi * 2.44e9 * t):.10e}\n")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.dir, ignore_errors=True)

    def generate(self, run=None):
        out = tempfile.mkdtemp(prefix="modelout-", dir=self.dir)
        r = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "model_params.py"),
                            run or self.rundir, out, "--note", "a test"],
                           capture_output=True, text=True, timeout=300)
        return r, out

    def test_known_answers(self):
        r, out = self.generate()
        self.assertEqual(r.returncode, 0, r.stdout + r.stderr)
        a3, vsat, p1 = self.comp
        for c in mp.CORNERS:
            got = mp.read_params(os.path.join(out, f"lna_{c}.txt"))
            want = self.want[c]
            for k in range(8):
                self.assertAlmostEqual(got[f"f0_c{k}_hz"] / 1e6, want[f"f0_c{k}_hz"] / 1e6,
                                       delta=0.5, msg=f"{c} f0 code {k}")
                self.assertAlmostEqual(got[f"g0_c{k}_db"], want[f"g0_c{k}_db"], delta=0.005)
                self.assertAlmostEqual(got[f"bw_c{k}_hz"] / want[f"bw_c{k}_hz"], 1.0, delta=0.002)
            self.assertEqual(got["nf_db"], want["nf_db"])
            self.assertEqual(got["iso_db"], want["iso_db"])
            self.assertAlmostEqual(got["p1db_dbm"], round(p1, 3), places=9)
            # a1 from the run's first steps; a3 and vsat as compression_fit gives them at the
            # P1dB that post.log printed
            self.assertAlmostEqual(got["a1"] / 6.3, 1.0, delta=0.005)
            self.assertAlmostEqual(got["a3"] / self.fit["a3"], 1.0, delta=1e-3)
            self.assertAlmostEqual(got["vsat_v"] / self.fit["vsat_v"], 1.0, delta=1e-3)
            self.assertAlmostEqual(got["a3"] / a3, 1.0, delta=0.05)
            lg = mp.read_params(os.path.join(out, f"lna_{c}_lowgain.txt"))
            want = self.want[c + "_lowgain"]
            for k in range(8):
                self.assertAlmostEqual(lg[f"f0_c{k}_hz"] / 1e6, want[f"f0_c{k}_hz"] / 1e6,
                                       delta=0.5, msg=f"{c} low-gain f0 code {k}")
                self.assertAlmostEqual(lg[f"g0_c{k}_db"], want[f"g0_c{k}_db"], delta=0.005)
            self.assertEqual(lg["nf_db"], want["nf_db"])
            self.assertAlmostEqual(lg["iso_db"], want["iso_db"], places=9)      # 85.0 + i dB
            self.assertEqual(got["iso_db"], self.want[c]["iso_db"])             # 87.0 + i dB
            with open(os.path.join(out, f"lna_{c}.txt")) as f:
                head = f.read()
            self.assertIn("GENERATED: do not edit", head)
            self.assertIn("extracted", head)
            self.assertIn("a test", head)

    def copy_run(self):
        d = tempfile.mkdtemp(prefix="modelrun-", dir=self.dir)
        shutil.copytree(self.rundir, os.path.join(d, "runs"))
        return os.path.join(d, "runs")

    def assert_fails(self, run, says):
        r, out = self.generate(run)
        self.assertEqual(r.returncode, 1, r.stdout)
        self.assertIn("Error:", r.stdout)
        self.assertIn(says, r.stdout)
        self.assertEqual(os.listdir(out), [])

    def test_missing_corner_fails(self):
        run = self.copy_run()
        shutil.rmtree(os.path.join(run, "spec", "ac", "ss_hot_cap_low"))
        self.assert_fails(run, "no ac run at ss_hot_cap_low")

    def test_missing_low_gain_run_fails(self):
        run = self.copy_run()
        shutil.rmtree(os.path.join(run, "spec", "p1dblg", "ss_cold"))
        self.assert_fails(run, "no p1dblg run at ss_cold")

    def test_void_run_fails(self):
        run = self.copy_run()
        with open(os.path.join(run, "spec", "p1db", "ff_cold", "post.log"), "w") as f:
            f.write("Error: p1db: the gain did not compress\n")
        self.assert_fails(run, "void")

    def test_garbled_curve_fails(self):
        run = self.copy_run()
        path = os.path.join(run, "spec", "ac", "tt", "ac_main_011.txt")
        with open(path) as f:
            lines = f.readlines()
        lines[200] = lines[200].replace("e", "x", 1)
        with open(path, "w") as f:
            f.writelines(lines)
        self.assert_fails(run, "not a number")

    def test_garbled_values_fail(self):
        run = self.copy_run()
        path = os.path.join(run, "spec", "values.csv")
        with open(path) as f:
            text = f.read()
        with open(path, "w") as f:
            f.write(text.replace("isolation,ss_cold,", "isolation,ss_cold,x"))
        self.assert_fails(run, "isolation at ss_cold")

    def test_p1db_log_from_another_run_fails(self):
        run = self.copy_run()
        with open(os.path.join(run, "spec", "p1db", "tt", "post.log"), "w") as f:
            f.write("ip1db_dbm = -21.500\ngain_ss_db = 16.0\n")
        self.assert_fails(run, "not the run")

    def test_schematic_runs_fail(self):
        run = self.copy_run()
        os.remove(os.path.join(run, "netlists", "lna_core.spice"))
        self.assert_fails(run, "extracted")

    def test_switch_from_its_schematic_fails(self):
        run = self.copy_run()
        os.remove(os.path.join(run, "netlists", "lna_trsw.spice"))
        with open(os.path.join(run, "netlists", "lna_trsw.schematic.spice"), "w") as f:
            f.write("* lna_trsw\n")
        self.assert_fails(run, "extracted lna_trsw")

    def test_missing_folder_fails(self):
        self.assert_fails(os.path.join(self.dir, "nothing"), "extracted")


sys.path.insert(0, os.path.join(ROOT, "benches"))
import model as bench  # noqa: E402


class ModelTransmit(unittest.TestCase):
    """benches/model.py's transmit check (design review D2): the transistors' transmit gain read
    at the deck's best code in each mode, and the model's larger error over the two modes."""

    HG = [15.0, 15.7, 16.2, 16.3, 16.0, 15.4, 14.6, 13.7]      # best code 3
    LG = [g - 17.6 for g in HG]

    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="modeltx-")
        self.write(-68.8, -68.9)

    def tearDown(self):
        shutil.rmtree(self.dir, ignore_errors=True)

    def write(self, g_hg, g_lg):
        for name, g in zip(bench.TX_FILES, (g_hg, g_lg)):
            v = 10 ** (g / 20) * complex(0.6, -0.8)
            with open(os.path.join(self.dir, name), "w") as f:
                f.write(" frequency gd gd\n")
                f.write(f" {2.44e9:.10e} {v.real:.10e} {v.imag:.10e}\n")

    def test_known_gains_at_the_best_code(self):
        code, tx = bench.transmit_gains(self.dir, "model_tx_code = 3\n", [self.HG, self.LG])
        self.assertEqual(code, 3)
        self.assertAlmostEqual(tx[0], -68.8, places=6)
        self.assertAlmostEqual(tx[1], -68.9, places=6)

    def test_worst_mode_in_both_orders_and_signs(self):
        # the committed low-gain sets' fault: the model 17.6 dB under in low gain
        err, mode = bench.transmit_err([-68.83, -86.41], [-68.81, -68.81])
        self.assertAlmostEqual(err, 17.6, places=6)
        self.assertEqual(mode, 1)
        err, mode = bench.transmit_err([-86.41, -68.83], [-68.81, -68.81])
        self.assertAlmostEqual(err, 17.6, places=6)
        self.assertEqual(mode, 0)
        # 0.3 dB over in high gain against 0.5 dB under in low gain: the larger magnitude
        err, mode = bench.transmit_err([-68.5, -69.3], [-68.8, -68.8])
        self.assertAlmostEqual(err, 0.5, places=6)
        self.assertEqual(mode, 1)
        err, mode = bench.transmit_err([-68.3, -69.1], [-68.8, -68.8])
        self.assertAlmostEqual(err, 0.5, places=6)
        self.assertEqual(mode, 0)
        with self.assertRaises(bench.BenchError):
            bench.transmit_err([-68.8], [-68.8, -68.8])

    def test_bad_runs_fail(self):
        gains = [self.HG, self.LG]
        for out, says in (("model_tx_code = 5\n", "best code in high gain is 3"),
                          ("", "0 'model_tx_code' lines"),
                          ("model_tx_code = 3\nmodel_tx_code = 3\n", "2 'model_tx_code'")):
            with self.assertRaisesRegex(bench.BenchError, says):
                bench.transmit_gains(self.dir, out, gains)
        self.write(-68.8, 0.0)               # low gain's transmit above its receive gain, -1.3 dB
        with self.assertRaisesRegex(bench.BenchError, "tx did not act"):
            bench.transmit_gains(self.dir, "model_tx_code = 3\n", gains)
        os.remove(os.path.join(self.dir, bench.TX_FILES[1]))
        with self.assertRaises(m.MeasureError):
            bench.transmit_gains(self.dir, "model_tx_code = 3\n", gains)

    def test_deck_measures_transmit_in_both_modes_after_receive(self):
        text = bench.deck("h.spice", "n.spice")
        lines = text.splitlines()
        tx_at = lines.index("alter vtx dc = $&vddv")
        self.assertGreater(tx_at, max(i for i, ln in enumerate(lines) if "model_aclg_" in ln))
        for name in bench.TX_FILES:
            self.assertEqual(lines.count(f"wrdata {name} gd"), 1)
            self.assertGreater(lines.index(f"wrdata {name} gd"), tx_at)
        self.assertLess(lines.index(f"wrdata {bench.TX_FILES[0]} gd"),
                        lines.index("alter vlowgain dc = $&vddv", tx_at))
        self.assertEqual(text.count("model_tx_code"), 1)


class ModelBench(unittest.TestCase):
    """benches/model.py outside signoff: no run folder, no netlist, so it must fail."""

    def test_without_signoff_fails(self):
        env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
        r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")], cwd=ROOT,
                           env=env, capture_output=True, text=True, timeout=60)
        self.assertNotEqual(r.returncode, 0)
        self.assertTrue(r.stdout.startswith("Error:"), r.stdout)

    def test_missing_netlist_fails(self):
        d = tempfile.mkdtemp(prefix="modelbench-")
        try:
            env = dict(os.environ, SIGNOFF_DIR=d, SIGNOFF_CORNER="tt",
                       SIGNOFF_HEADER=os.path.join(d, "header.spice"),
                       SIGNOFF_NETLIST=os.path.join(d, "cells.spice"))
            r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "model.py")],
                               cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
            self.assertNotEqual(r.returncode, 0)
            self.assertIn("Error:", r.stdout)
            self.assertIn("missing", r.stdout)
        finally:
            shutil.rmtree(d, ignore_errors=True)


if __name__ == "__main__":
    unittest.main()


def write_curve(path, f0, g0, bw):
    """A wrdata file of the ac benches' shape (frequency, then gd as real and imaginary) for a
    one-pole bandpass of known f0 (Hz), g0 (dB) and bw (Hz)."""
    with open(path, "w") as f:
        f.write(" frequency gd gd\n")
        for fr in GRID:
            h = 10 ** (g0 / 20) / complex(1, 2 * (fr - f0) / bw)
            f.write(f" {fr:.10e} {h.real:.10e} {h.imag:.10e}\n")


class LowGainFit(unittest.TestCase):
    """The low-gain set's readers in tools/model_params.py: the aclg curves and iso's
    lg_rx_tx_db (low-gain receive over transmit with lowgain high), on runs written here."""

    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="modelparams-lg-")
        self.d = os.path.join(self.run, "spec", "aclg", "tt")
        os.makedirs(self.d)
        with open(os.path.join(self.d, "post.log"), "w") as f:
            f.write("lg_gain_db = -1.3\n")
        for k in range(8):
            write_curve(os.path.join(self.d, f"aclg_main_{k >> 2 & 1}{k >> 1 & 1}{k & 1}.txt"),
                        2.55e9 - 33e6 * k, -1.0 - 0.1 * k, 300e6 - 3e6 * k)

    def tearDown(self):
        shutil.rmtree(self.run, ignore_errors=True)

    def test_known_low_gain_curves(self):
        f0, g0, bw, err, _ = mp.fit_ac(self.d, mp.MODES["lg"]["curve"])
        for k in range(8):
            self.assertAlmostEqual(f0[k] / 1e9, 2.55 - 0.033 * k, delta=0.0005)
            self.assertAlmostEqual(g0[k], -1.0 - 0.1 * k, delta=0.01)
            self.assertAlmostEqual(bw[k] / 1e6, 300 - 3 * k, delta=2.0)
        self.assertLess(err, 0.01)

    def test_high_gain_names_do_not_read_low_gain_files(self):
        with self.assertRaises(m.MeasureError):
            mp.fit_ac(self.d)                      # ac_main_*.txt: not there

    def test_missing_and_garbled_low_gain_runs_fail(self):
        os.remove(os.path.join(self.d, "aclg_main_101.txt"))
        with self.assertRaises(m.MeasureError):
            mp.fit_ac(self.d, "aclg_main")
        with open(os.path.join(self.d, "aclg_main_101.txt"), "w") as f:
            f.write(" frequency gd gd\n 2.0e9 0.5 garbled\n")
        with self.assertRaises(m.MeasureError):
            mp.fit_ac(self.d, "aclg_main")
        with self.assertRaises(m.MeasureError):        # no noiselg run at all
            mp.fit_corner(self.run, "tt", {}, "lg")

    def iso_log(self, text):
        for b in ("noiselg", "iso"):
            os.makedirs(os.path.join(self.run, "spec", b, "tt"), exist_ok=True)
            with open(os.path.join(self.run, "spec", b, "tt", "post.log"), "w") as f:
                f.write(text if b == "iso" else "nf_db = 13.7\n")

    def test_iso_without_its_low_gain_figure_fails(self):
        self.iso_log("rx_tx_db = 85.0\n")
        with self.assertRaisesRegex(m.MeasureError, "lg_rx_tx_db"):
            mp.fit_corner(self.run, "tt", {}, "lg")
        # a run from before the low-gain receive point: rx_tx_lg_db alone is not taken
        self.iso_log("gain_rx_db = 16.0\nrx_tx_db = 85.0\nrx_tx_lg_db = 102.5\n")
        with self.assertRaisesRegex(m.MeasureError, "lg_rx_tx_db gain_rx_lg_db"):
            mp.fit_corner(self.run, "tt", {}, "lg")

    def test_low_gain_iso_known_answer_and_inactive_mode(self):
        iso = os.path.join(self.run, "spec", "iso", "tt")
        self.iso_log("gain_rx_db = 16.0\nrx_tx_db = 85.0\nrx_tx_lg_db = 102.5\n"
                     "gain_rx_lg_db = -1.0\nlg_rx_tx_db = 85.5\n")
        self.assertEqual(mp.lowgain_iso(iso, "tt"), 85.5)
        # lowgain did not act: low-gain receive equal to, or above, high gain's
        for lg in (16.0, 16.5):
            self.iso_log(f"gain_rx_db = 16.0\nrx_tx_db = 85.0\nrx_tx_lg_db = 85.0\n"
                         f"gain_rx_lg_db = {lg}\nlg_rx_tx_db = 85.0\n")
            with self.assertRaisesRegex(m.MeasureError, "lowgain did not act"):
                mp.lowgain_iso(iso, "tt")
