"""Tests of the project's measurements (benches/lnameas.py, benches/post.py).

Each takes a signal with a known answer: ngspice decks in tests/cases/ (a matched 3 dB pad,
parallel RLC tanks) and signals made here from their definitions. They are tight enough to
catch a factor of 2 or a swapped sign, give unequal values in both orders wherever a worst is
picked, and feed missing or garbled input, which must fail. They test no check of signoff.
"""

import cmath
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
import post  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "tools"))
import rows_table  # noqa: E402

CASES = os.path.join(HERE, "cases")
POST = os.path.join(ROOT, "benches", "post.py")


def run_ngspice(deck_text, folder):
    with open(os.path.join(folder, "run.sp"), "w") as f:
        f.write(deck_text)
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                       timeout=120)
    if r.returncode != 0:
        raise RuntimeError(f"ngspice failed: {r.stdout[-400:]} {r.stderr[-400:]}")


def run_post(bench, folder):
    r = subprocess.run([sys.executable, POST, bench, folder], capture_output=True, text=True,
                       timeout=120)
    figs = {}
    for ln in r.stdout.splitlines():
        name, eq, val = ln.partition(" = ")
        if eq and not ln.startswith("Error:"):
            figs[name] = float(val)
    return r.returncode, figs, r.stdout


class Folder(unittest.TestCase):
    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="lnameas-")

    def tearDown(self):
        shutil.rmtree(self.dir, ignore_errors=True)


class NoiseMethod(Folder):
    """The noise bench's method on a matched 3 dB pad: 3.48 dB at 85 C, 2.55 dB at -40 C."""

    def pad(self, temp_c):
        with open(os.path.join(CASES, "pad3db.sp")) as f:
            deck = f.read().replace("TEMP_C", str(temp_c))
        run_ngspice(deck, self.dir)
        rc, figs, out = run_post("noise", self.dir)
        self.assertEqual(rc, 0, out)
        return figs["nf_db"]

    def test_pad_hot(self):
        self.assertAlmostEqual(self.pad(85), 3.48, delta=0.01)

    def test_pad_cold(self):
        self.assertAlmostEqual(self.pad(-40), 2.55, delta=0.01)

    def test_nf_definition(self):
        n_source = 4 * m.K_BOLTZMANN * 290 * 50
        self.assertAlmostEqual(m.nf_db(math.sqrt(n_source)), 3.0103, places=3)
        self.assertAlmostEqual(m.nf_db(math.sqrt(3 * n_source)), 6.0206, places=3)

    def test_missing_noise_file_fails(self):
        rc, _, out = run_post("noise", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)

    def test_garbled_noise_file_fails(self):
        with open(os.path.join(self.dir, "noise_all.txt"), "w") as f:
            f.write("inoise_spectrum = 1e-9\nonoise_spectrum = garbage\n")
        rc, _, out = run_post("noise", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)

    def test_shares_add_up_and_group(self):
        named = {"onoise.m.xlna.xcore.xcas.xm1.msky": 3e-9,
                 "onoise.m.xlna.xcore.xcas.xm1.msky.id": 3e-9,
                 "onoise_r.xlna.xlg.r1": 4e-9,
                 "onoise_rbond": 0.0}
        onoise = 5e-9
        shares, fm1 = m.noise_shares(named, onoise, 1e-9, post.NOISE_GROUPS)
        self.assertAlmostEqual(shares["m1"], fm1 * 9 / 25, places=9)
        self.assertAlmostEqual(shares["lg"], fm1 * 16 / 25, places=9)
        with self.assertRaises(m.MeasureError):     # a generator missed: totals fall short
            m.noise_shares({"onoise_r.xlna.xlg.r1": 4e-9}, onoise, 1e-9, post.NOISE_GROUPS)


class NoiseShares(Folder):
    """post.py noiseshare groups by the schematic's names and refuses an extracted netlist's."""

    def write(self, names):
        with open(os.path.join(self.dir, "noise_all.txt"), "w") as f:
            f.write("inoise_spectrum = 1e-9\nonoise_spectrum = 5e-9\n")
            for n, v in names.items():
                f.write(f"{n} = {v}\n")

    def test_schematic_names_group(self):
        self.write({"onoise.m.xlna.xcore.xcas.xm1.msky": 3e-9, "onoise_r.xlna.xlg.r1": 4e-9})
        rc, figs, out = run_post("noiseshare", self.dir)
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(figs["share_m1"] / figs["f_minus_1"], 9 / 25, places=3)
        self.assertAlmostEqual(figs["share_lg"] / figs["f_minus_1"], 16 / 25, places=3)

    def test_extracted_names_fail(self):
        # a flat extracted core renames its devices: most of the noise lands in no group
        self.write({"onoise.m.xlna.xcore.m17.msky": 3e-9, "onoise_r.xlna.xlg.r1": 4e-9})
        rc, _, out = run_post("noiseshare", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)


class PeakAndSteps(Folder):
    """The ac bench's peak and step finder on parallel RLC tanks of known resonance."""

    F = [2.30e9, 2.335e9, 2.37e9, 2.405e9, 2.44e9, 2.48e9, 2.52e9, 2.56e9]

    def setUp(self):
        super().setUp()
        with open(os.path.join(CASES, "rlc_tanks.sp")) as f:
            run_ngspice(f.read(), self.dir)
        names = [f"v(n{k})" for k in range(9)]
        self.freqs, cols = m.columns(os.path.join(self.dir, "tanks.txt"), names)
        self.db = [[m.db20(abs(z)) for z in cols[n]] for n in names]

    def test_peaks_within_1_mhz(self):
        for k, f_true in enumerate(self.F):
            fp, _ = m.peak(self.freqs, self.db[k])
            self.assertLess(abs(fp - f_true), 1e6, f"tank {k}: {fp} vs {f_true}")

    def test_rising_order(self):
        peaks = [m.peak(self.freqs, self.db[k])[0] for k in range(8)]
        t = m.tuning(peaks)
        self.assertAlmostEqual(t["f_low_ghz"], 2.30, delta=0.001)
        self.assertAlmostEqual(t["f_high_ghz"], 2.56, delta=0.001)
        self.assertAlmostEqual(t["step_max_mhz"], 40.0, delta=1.0)
        self.assertAlmostEqual(t["center_err_mhz"], 0.0, delta=1.0)

    def test_falling_order(self):
        peaks = [m.peak(self.freqs, self.db[k])[0] for k in reversed(range(8))]
        t = m.tuning(peaks)
        self.assertAlmostEqual(t["step_max_mhz"], 40.0, delta=1.0)
        self.assertAlmostEqual(t["f_low_ghz"], 2.30, delta=0.001)
        self.assertAlmostEqual(t["f_high_ghz"], 2.56, delta=0.001)

    def test_center_error_both_orders(self):
        peaks = [m.peak(self.freqs, self.db[k])[0] for k in (0, 1, 2, 3, 5, 6, 7)]
        self.assertAlmostEqual(m.tuning(peaks)["center_err_mhz"], 35.0, delta=1.0)
        self.assertAlmostEqual(m.tuning(peaks[::-1])["center_err_mhz"], 35.0, delta=1.0)

    def test_peak_outside_sweep_fails(self):
        with self.assertRaises(m.MeasureError):
            m.peak(self.freqs, self.db[8])

    def test_bits_out_of_order_give_a_large_step(self):
        # tune2 and tune0 swapped: code k simulates the bank code with its bits reversed, so the
        # peaks run 2.30, 2.44, 2.37, 2.52, 2.335, 2.48, 2.405, 2.56 GHz; the largest step in
        # code order, from code 3 to code 4 (tank 6 to tank 1), is 185 MHz, in the reverse order
        # alike (plan review P1)
        rev = [int(f"{k:03b}"[::-1], 2) for k in range(8)]
        peaks = [m.peak(self.freqs, self.db[r])[0] for r in rev]
        self.assertAlmostEqual(m.tuning(peaks)["step_max_mhz"], 185.0, delta=1.0)
        self.assertAlmostEqual(m.tuning(peaks[::-1])["step_max_mhz"], 185.0, delta=1.0)
        # a single step out of order (codes 1 and 2 exchanged) is found too: 70 MHz
        peaks = [m.peak(self.freqs, self.db[k])[0] for k in (0, 2, 1, 3, 4, 5, 6, 7)]
        self.assertAlmostEqual(m.tuning(peaks)["step_max_mhz"], 70.0, delta=1.0)
        self.assertAlmostEqual(m.tuning(peaks[::-1])["step_max_mhz"], 70.0, delta=1.0)

    def test_equal_peaks_fail(self):
        p = m.peak(self.freqs, self.db[3])[0]
        with self.assertRaises(m.MeasureError):
            m.tuning([p] * 8)

    def test_tank_resonance(self):
        # the same tanks seen as an impedance: Im(Z) falls through zero at resonance
        _, cols = m.columns(os.path.join(self.dir, "tanks.txt"), ["v(n4)"])
        self.assertLess(abs(m.tank_resonance(self.freqs, cols["v(n4)"]) - 2.44e9), 1e6)


class AcPost(Folder):
    """post.py ac on missing and garbled input."""

    def test_missing_files_fail(self):
        rc, _, out = run_post("ac", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)

    def test_garbled_file_fails(self):
        with open(os.path.join(self.dir, "ac_main_000.txt"), "w") as f:
            f.write(" frequency gd gd\n 2.0e9 1.0 oops\n")
        with self.assertRaises(m.MeasureError):
            m.columns(os.path.join(self.dir, "ac_main_000.txt"), ["gd"])
        rc, _, out = run_post("ac", self.dir)
        self.assertEqual(rc, 1)

    def test_s11(self):
        # a 100 ohm load on the 50 ohm source: S11 = 1/3 (-9.54 dB); 25 ohm: -1/3, same size
        self.assertAlmostEqual(m.s11_db(2.0 * 100 / 150, 2.0), -9.542, places=2)
        self.assertAlmostEqual(m.s11_db(2.0 * 25 / 75, 2.0), -9.542, places=2)
        self.assertAlmostEqual(m.s11_db(2.0 * 50 / 100, 2.0), -200.0, places=1)

    def test_bank_c_q(self):
        w = 2 * math.pi * m.F_CENTER
        c, q = m.bank_c_q(complex(w * 100e-15 / 40, w * 100e-15))
        self.assertAlmostEqual(c * 1e15, 100.0, places=6)
        self.assertAlmostEqual(q, 40.0, places=6)
        with self.assertRaises(m.MeasureError):
            m.bank_c_q(complex(1e-4, -w * 100e-15))     # inductive: not a bank


def two_port_z(y11, y12, y21, y22):
    d = y11 * y22 - y12 * y21
    return y22 / d, -y12 / d, -y21 / d, y11 / d


class Stability(Folder):
    """Rollett mu without the fixture's terminations (issue 3, case 1)."""

    G1, G2 = 1 / 50.0, 1 / 60.0

    def measured(self, y11, y22, y21=0.1, y12=0.0):
        # what the bench sees: the LNA with the 50 ohm source and 60 ohm load across its ports
        return two_port_z(y11 + self.G1, y12, y21, y22 + self.G2)

    def test_negative_input_conductance_fails(self):
        z = self.measured(-10e-3, 1 / 100.0)
        self.assertLess(m.rollett_mu(*z, y_term1=self.G1, y_term2=self.G2), 1.0)
        # the fixture alone hides it: the same data read with the terminations inside passes
        self.assertGreater(m.rollett_mu(*z), 1.0)

    def test_negative_output_conductance_fails(self):
        z = self.measured(10e-3, -5e-3)
        self.assertLess(m.rollett_mu(*z, y_term1=self.G1, y_term2=self.G2), 1.0)

    def test_passive_unilateral_value(self):
        # unilateral: mu = 1 / |S22|; Y22 = 1/100 S against 60 ohm: S22 = (1 - 0.6)/(1 + 0.6)
        z = self.measured(10e-3, 1 / 100.0)
        self.assertAlmostEqual(m.rollett_mu(*z, y_term1=self.G1, y_term2=self.G2), 4.0, places=6)

    def write_stab(self, worst_code, dip_ghz=1.0):
        freqs = [1e8, 1e9, 1e10, 2e10]
        for k in range(8):
            b = post.bits(k)
            rows1, rows2 = [], []
            for f in freqs:
                y11 = 10e-3 if k != worst_code else 2e-3
                y11 = y11 if f != dip_ghz * 1e9 or k != worst_code else -2e-3
                z11, z12, z21, z22 = self.measured(y11, 1 / 100.0, y21=0.05, y12=1e-4)
                rows1.append((f, z11, z21))
                rows2.append((f, z12, z22))
            for name, rows in ((f"stab_p1_{b}.txt", rows1), (f"stab_p2_{b}.txt", rows2)):
                with open(os.path.join(self.dir, name), "w") as fh:
                    fh.write(" frequency v(ant) v(ant) vd vd\n")
                    for f, a, d in rows:
                        fh.write(f" {f:.8e} {a.real:.10e} {a.imag:.10e} {d.real:.10e} {d.imag:.10e}\n")

    def test_worst_code_first_and_last(self):
        for worst in (0, 7):
            self.write_stab(worst)
            rc, figs, out = run_post("stab", self.dir)
            self.assertEqual(rc, 0, out)
            self.assertLess(figs["mu_min"], 1.0)
            self.assertEqual(figs["mu_min_code"], worst)
            self.assertAlmostEqual(figs["mu_min_ghz"], 1.0, places=3)
            self.assertEqual(figs["mu_min_at_top"], 0)
            self.assertAlmostEqual(figs["mu_sweep_top_ghz"], 20.0, places=3)
            self.assertIn("inside the sweep, at 1.000 GHz", out)

    def test_least_at_the_top_end(self):
        # the dip at the last point: mu still falling where the sweep stops (design review C1)
        self.write_stab(3, dip_ghz=20.0)
        rc, figs, out = run_post("stab", self.dir)
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(figs["mu_min_ghz"], 20.0, places=3)
        self.assertEqual(figs["mu_min_at_top"], 1)
        self.assertIn("top end, 20.000 GHz", out)

    def test_codes_with_unequal_sweeps_fail(self):
        self.write_stab(0)
        path = os.path.join(self.dir, "stab_p1_111.txt")
        with open(path) as fh:
            lines = fh.readlines()
        with open(path, "w") as fh:
            fh.writelines(lines[:-1])
        path2 = os.path.join(self.dir, "stab_p2_111.txt")
        with open(path2) as fh:
            lines = fh.readlines()
        with open(path2, "w") as fh:
            fh.writelines(lines[:-1])
        rc, figs, out = run_post("stab", self.dir)
        self.assertNotEqual(rc, 0, out)


class Transient(unittest.TestCase):
    """Tone amplitude, settle time and the compression point."""

    FS = 2.44e9 * 16

    def tone(self, amp_of_t, t_stop):
        n = int(t_stop * self.FS)
        t = [i / self.FS for i in range(n)]
        return t, [amp_of_t(ti) * math.sin(2 * math.pi * 2.44e9 * ti + 0.3) + 0.1 for ti in t]

    def test_amplitude(self):
        t, v = self.tone(lambda ti: 0.3, 20e-9)
        self.assertAlmostEqual(m.tone_amplitude(t, v, 2.44e9, 5e-9, 15e-9), 0.3, delta=0.001)

    def test_settle_time(self):
        # amplitude 0.2 (1 - exp(-t / 10 ns)): within 0.05 dB (0.57%) after about 51.6 ns
        t, v = self.tone(lambda ti: 0.2 * (1 - math.exp(-ti / 10e-9)), 150e-9)
        ts, amp = m.settle_time(t, v, 2.44e9, 5e-9, 0.0)
        self.assertGreaterEqual(ts, 45e-9)
        self.assertLessEqual(ts, 60e-9)
        self.assertAlmostEqual(amp, 0.2, delta=0.002)

    def test_unsettled_fails(self):
        t, v = self.tone(lambda ti: 0.2 * (1 - math.exp(-ti / 100e-9)), 100e-9)
        with self.assertRaises(m.MeasureError):
            m.settle_time(t, v, 2.44e9, 5e-9, 0.0)

    def test_recovery_time(self):
        # silent until a release at 100 ns, then 0.2 (1 - exp(-(t - 100 ns) / tau)): within
        # 0.05 dB (0.57%) after about 5.2 tau, within 1 dB (10.9%) after about 2.2 tau
        for tau, lo, hi in ((10e-9, 45e-9, 60e-9), (20e-9, 95e-9, 115e-9)):
            t, v = self.tone(lambda ti: 0.0 if ti < 100e-9 else
                             0.2 * (1 - math.exp(-(ti - 100e-9) / tau)), 400e-9)
            rec, amp = m.recovery_time(t, v, 2.44e9, 5e-9, 100e-9)
            self.assertGreaterEqual(rec, lo)
            self.assertLessEqual(rec, hi)
            self.assertAlmostEqual(amp, 0.2, delta=0.002)
            rec1, _ = m.recovery_time(t, v, 2.44e9, 5e-9, 100e-9, tol_db=1.0)
            self.assertGreaterEqual(rec1, 1.7 * tau)
            self.assertLessEqual(rec1, 2.5 * tau)

    def test_recovery_release_outside_run_fails(self):
        t, v = self.tone(lambda ti: 0.2, 50e-9)
        with self.assertRaises(m.MeasureError):
            m.recovery_time(t, v, 2.44e9, 5e-9, 80e-9)

    def test_rxtx_garbled_and_missing_fail(self):
        d = tempfile.mkdtemp(prefix="lnameas-")
        try:
            rc, _, out = run_post("rxtx", d)
            self.assertEqual(rc, 1)
            with open(os.path.join(d, "rxtx.txt"), "w") as f:
                f.write(" time vd\n 0 0.1\n 1e-12 nan\n")
            rc, _, out = run_post("rxtx", d)
            self.assertEqual(rc, 1)
            self.assertIn("Error:", out)
        finally:
            shutil.rmtree(d, ignore_errors=True)

    def test_p1db(self):
        pins = list(range(-40, -9))
        # a soft limiter: gain 16 dB until -20 dBm, then 0.25 dB less per dB: 1 dB down at -16
        gains = [16.0 - max(0.0, (p + 20) * 0.25) for p in pins]
        ip1, gss = m.p1db(pins, gains)
        self.assertAlmostEqual(ip1, -16.0, places=6)
        self.assertAlmostEqual(gss, 16.0, places=6)
        with self.assertRaises(m.MeasureError):
            m.p1db(pins, [16.0] * len(pins))        # never compresses: no figure

    def test_dbm(self):
        # 0 dBm into 50 ohm: EMF rms = sqrt(1 mW x 200 ohm) = 0.4472 V, peak 0.6325 V
        self.assertAlmostEqual(m.dbm_to_emf_peak(0.0), 0.632456, places=5)
        self.assertAlmostEqual(m.dbm_to_emf_peak(10.0), 2.0, places=5)


def write_wrdata(path, names, rows):
    """A file as ngspice's wrdata writes it (wr_singlescale, wr_vecnames): complex values take
    two columns under one name."""
    with open(path, "w") as f:
        head = [names[0]]
        for n, v in zip(names[1:], rows[0][1:]):
            head += [n, n] if isinstance(v, complex) else [n]
        f.write(" " + " ".join(head) + "\n")
        for r in rows:
            cells = [f"{r[0]:.10e}"]
            for v in r[1:]:
                cells += [f"{v.real:.10e}", f"{v.imag:.10e}"] if isinstance(v, complex) \
                    else [f"{v:.10e}"]
            f.write(" " + " ".join(cells) + "\n")


def onepole(f, f0, g, q=12.0):
    """A tank-like gain curve: g / (1 + j 2 q (f - f0) / f0), complex."""
    return g / complex(1.0, 2.0 * q * (f - f0) / f0)


class LowGainAc(Folder):
    """post.py aclg on known one-pole curves: the low-gain gain, the peak shift against the
    high-gain curve, the band's worst S11 and each code's peak."""

    FREQS = [2.0e9 + 2e6 * k for k in range(451)]
    LG_F0 = [2.76e9, 2.71e9, 2.66e9, 2.61e9, 2.57e9, 2.447e9, 2.49e9, 2.53e9]
    HG = 7.3       # V/V: 17.27 dB
    LG = 0.93      # V/V: -0.63 dB

    def write(self, best=5, hg_f0=2.44e9, lg_f0=None, z_slope=1.0, best_text=None):
        lg_f0 = lg_f0 or self.LG_F0
        with open(os.path.join(self.dir, "aclg_best.txt"), "w") as f:
            f.write(best_text if best_text is not None else f"const.bestk = {best:.10e}\n")

        def v_ant(fi):
            # the port impedance runs linearly through 50 ohm at 2.44 GHz (z_slope ohm a MHz),
            # held at its value 45 MHz out beyond that
            z = 50.0 + z_slope * max(-45.0, min(45.0, (fi - 2.44e9) / 1e6))
            return complex(2.0 * z / (z + 50.0), 0.0)
        write_wrdata(os.path.join(self.dir, "aclg_hg.txt"), ["frequency", "gd", "v(ant)"],
                     [[fi, onepole(fi, hg_f0, self.HG), v_ant(fi)] for fi in self.FREQS])
        for k in range(8):
            rows = [[fi, onepole(fi, lg_f0[k], self.LG), v_ant(fi), 0.5j, -0.5j, 0j, 1j]
                    for fi in self.FREQS]
            write_wrdata(os.path.join(self.dir, f"aclg_main_{post.bits(k)}.txt"),
                         ["frequency"] + post.AC_COLUMNS, rows)

    def test_known_curves(self):
        self.write()
        rc, figs, out = run_post("aclg", self.dir)
        self.assertEqual(rc, 0, out)
        self.assertEqual(figs["lg_best_code"], 5)
        self.assertAlmostEqual(figs["lg_shift_mhz"], 7.0, delta=0.2)
        # code 5 at 2.44 GHz: 0.93 / |1 + j 24 (-7 / 2447)|
        want = 20 * math.log10(abs(onepole(2.44e9, 2.447e9, self.LG)))
        self.assertAlmostEqual(figs["lg_gain_db"], want, delta=0.001)
        self.assertAlmostEqual(figs["hg_gain_db"], 20 * math.log10(self.HG), delta=0.001)
        for k, f0 in enumerate(self.LG_F0):
            self.assertAlmostEqual(figs[f"lg_fpk_c{k}_ghz"], f0 / 1e9, delta=0.0002)
            self.assertAlmostEqual(figs[f"lg_gpk_c{k}_db"], 20 * math.log10(self.LG), delta=0.01)
        # S11 worst at the band's low end: Z = 10 ohm at 2.40 GHz, |S11| = 40/60
        self.assertAlmostEqual(figs["lg_s11_db"], 20 * math.log10(40 / 60), delta=0.01)

    def test_shift_either_side_and_size(self):
        # the low-gain peak 12 MHz below the high-gain one, then 3 MHz above: |shift| each time
        for lg5, want in ((2.428e9, 12.0), (2.443e9, 3.0)):
            f0 = list(self.LG_F0)
            f0[5] = lg5
            self.write(lg_f0=f0)
            rc, figs, out = run_post("aclg", self.dir)
            self.assertEqual(rc, 0, out)
            self.assertAlmostEqual(figs["lg_shift_mhz"], want, delta=0.2)
        # the best code read from its file: code 6's curve (2.49 GHz) against 2.44 GHz
        self.write(best=6)
        rc, figs, out = run_post("aclg", self.dir)
        self.assertAlmostEqual(figs["lg_shift_mhz"], 50.0, delta=0.2)

    def test_worst_s11_both_orders(self):
        # the impedance falling instead: the worst is at 2.48 GHz (Z = 10 ohm again), and a
        # gentler slope gives a smaller worst (Z 30 ohm at 2.40: |S11| = 20/80)
        self.write(z_slope=-1.0)
        rc, figs, out = run_post("aclg", self.dir)
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(figs["lg_s11_db"], 20 * math.log10(40 / 60), delta=0.01)
        self.write(z_slope=0.5)
        rc, figs, out = run_post("aclg", self.dir)
        self.assertAlmostEqual(figs["lg_s11_db"], 20 * math.log10(20 / 80), delta=0.01)

    def test_missing_and_garbled_fail(self):
        rc, _, out = run_post("aclg", self.dir)             # nothing written
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)
        for text in ("const.bestk = 9\n", "const.bestk = 2.5\n", "bestk is seven\n", ""):
            self.write(best_text=text)
            rc, _, out = run_post("aclg", self.dir)
            self.assertEqual(rc, 1, text)
            self.assertIn("Error:", out)
        self.write()
        os.remove(os.path.join(self.dir, "aclg_main_011.txt"))
        rc, _, out = run_post("aclg", self.dir)
        self.assertEqual(rc, 1)
        self.write()
        path = os.path.join(self.dir, "aclg_main_101.txt")
        with open(path) as f:
            lines = f.readlines()
        lines[100] = lines[100].replace("e", "x", 3)
        with open(path, "w") as f:
            f.writelines(lines)
        rc, _, out = run_post("aclg", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)
        # a high-gain curve whose peak lies outside the sweep has no shift
        self.write(hg_f0=3.2e9)
        rc, _, out = run_post("aclg", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)


class LowGainStep(Folder):
    """post.py lgstep: high-gain gain over low-gain gain at 2.44 GHz, in dB."""

    def write(self, hg, lg):
        for mode, v in (("hg", hg), ("lg", lg)):
            write_wrdata(os.path.join(self.dir, f"lgstep_{mode}.txt"), ["frequency", "gd"],
                         [[2.44e9, v]])

    def test_known_step_and_sign(self):
        self.write(complex(5.0, 5.0), complex(0.5, -0.2))
        rc, figs, out = run_post("lgstep", self.dir)
        self.assertEqual(rc, 0, out)
        want = 20 * math.log10(math.hypot(5, 5) / math.hypot(0.5, 0.2))      # 22.37 dB
        self.assertAlmostEqual(figs["lg_step_db"], want, delta=0.001)
        # the modes swapped (the mode fault's case): the same size, negative
        self.write(complex(0.5, -0.2), complex(5.0, 5.0))
        rc, figs, out = run_post("lgstep", self.dir)
        self.assertEqual(rc, 0, out)
        self.assertAlmostEqual(figs["lg_step_db"], -want, delta=0.001)
        self.write(10.0 + 0j, 1.0 + 0j)
        rc, figs, out = run_post("lgstep", self.dir)
        self.assertAlmostEqual(figs["lg_step_db"], 20.0, delta=1e-6)

    def test_missing_and_garbled_fail(self):
        rc, _, out = run_post("lgstep", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)
        self.write(7.0 + 0j, 1.0 + 0j)
        with open(os.path.join(self.dir, "lgstep_lg.txt"), "w") as f:
            f.write(" frequency gd gd\n 2.44e9 nan 0\n")
        rc, _, out = run_post("lgstep", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)
        # not 2.44 GHz, or more than one point: not this bench's file
        write_wrdata(os.path.join(self.dir, "lgstep_lg.txt"), ["frequency", "gd"],
                     [[2.40e9, 1.0 + 0j]])
        self.assertEqual(run_post("lgstep", self.dir)[0], 1)
        write_wrdata(os.path.join(self.dir, "lgstep_lg.txt"), ["frequency", "gd"],
                     [[2.44e9, 1.0 + 0j], [2.45e9, 1.0 + 0j]])
        self.assertEqual(run_post("lgstep", self.dir)[0], 1)
        # no output in low gain: no step
        self.write(7.0 + 0j, 0j)
        self.assertEqual(run_post("lgstep", self.dir)[0], 1)


class LowGainSettle(Folder):
    """post.py lgsettle on known envelopes with the deck's timing: high gain until the toggle at
    20 ns, then low gain approached as exp(-t / tau_down); high gain again from 420 ns as
    exp(-t / tau_up); the run ends at 820 ns."""

    FS = 2.44e9 * 16
    A_H, A_L = 0.02, 0.0028

    def envelope(self, ti, tau_d, tau_u):
        t1, t2 = post.LGSETTLE_DOWN_NS * 1e-9, post.LGSETTLE_UP_NS * 1e-9
        if ti < t1:
            return self.A_H
        if ti < t2:
            return self.A_L + (self.A_H - self.A_L) * math.exp(-(ti - t1) / tau_d)
        return self.A_H - (self.A_H - self.A_L) * math.exp(-(ti - t2) / tau_u)

    def write(self, env, t_stop=None, garble_at=None):
        t_stop = t_stop or post.LGSETTLE_END_NS * 1e-9
        n = int(round(t_stop * self.FS)) + 1
        with open(os.path.join(self.dir, "lgsettle.txt"), "w") as f:
            f.write(" time vd\n")
            for i in range(n):
                ti = i / self.FS
                v = env(ti) * math.sin(2 * math.pi * 2.44e9 * ti + 0.3) + 0.1
                f.write(f" {ti:.10e} {'oops' if i == garble_at else f'{v:.10e}'}\n")

    @staticmethod
    def crossings(a_h, a_l, tau_d, tau_u):
        """When each exponential enters the 1 dB band about its final level."""
        down = tau_d * math.log((a_h - a_l) / ((10 ** 0.05 - 1) * a_l))
        up = tau_u * math.log((a_h - a_l) / ((1 - 10 ** -0.05) * a_h))
        return down, up

    def test_known_envelopes_both_orders(self):
        # 10 ns down and 30 ns up: 39.19 and 62.04 ns; then the other way: 117.57 and 20.68 ns
        for tau_d, tau_u in ((10e-9, 30e-9), (30e-9, 10e-9)):
            self.write(lambda ti: self.envelope(ti, tau_d, tau_u))
            rc, figs, out = run_post("lgsettle", self.dir)
            self.assertEqual(rc, 0, out)
            down, up = self.crossings(self.A_H, self.A_L, tau_d, tau_u)
            self.assertAlmostEqual(figs["lg_settle_down_ns"], down * 1e9, delta=1.0)
            self.assertAlmostEqual(figs["lg_settle_up_ns"], up * 1e9, delta=1.0)
            self.assertAlmostEqual(figs["lg_settle_ns"], max(down, up) * 1e9, delta=1.0)
            self.assertAlmostEqual(figs["lg_tran_step_db"], 20 * math.log10(self.A_H / self.A_L),
                                   delta=0.01)
            inc = m.incident_peak(-40.0)
            self.assertAlmostEqual(figs["lg_tran_gain_hg_db"], 20 * math.log10(self.A_H / inc),
                                   delta=0.01)

    def test_envelope_matches_tone_amplitude(self):
        t = [i / self.FS for i in range(int(60e-9 * self.FS))]
        v = [self.envelope(ti, 10e-9, 10e-9) * math.sin(2 * math.pi * 2.44e9 * ti) for ti in t]
        env = m.tone_envelope(t, v, 2.44e9, 20e-9, 40e-9, 10)
        for t0, a in env[::7]:
            self.assertAlmostEqual(a, m.tone_amplitude(t, v, 2.44e9, t0, t0 + 10 / 2.44e9),
                                   delta=1e-12)

    def test_unsettled_fails(self):
        # tau_up 150 ns: the high-gain level still rises 0.3 dB over the last 100 ns
        self.write(lambda ti: self.envelope(ti, 10e-9, 150e-9))
        rc, _, out = run_post("lgsettle", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("not settled", out)

    def test_no_step_fails(self):
        # lowgain did nothing: no settling time to measure (never a zero)
        self.write(lambda ti: self.A_H)
        rc, _, out = run_post("lgsettle", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("no settling", out)
        # the modes the wrong way round (low gain first): the tone is not larger in high gain
        self.write(lambda ti: self.A_H + self.A_L - self.envelope(ti, 10e-9, 10e-9))
        rc, _, out = run_post("lgsettle", self.dir)
        self.assertEqual(rc, 1)

    def test_missing_short_and_garbled_fail(self):
        rc, _, out = run_post("lgsettle", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)
        self.write(lambda ti: self.envelope(ti, 10e-9, 10e-9), t_stop=600e-9)
        rc, _, out = run_post("lgsettle", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)
        self.write(lambda ti: self.envelope(ti, 10e-9, 10e-9), garble_at=5000)
        rc, _, out = run_post("lgsettle", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)


class IsoLowGain(Folder):
    """post.py iso: rx_tx_lg_db from the transmit run with lowgain high, beside rx_tx_db, and
    lg_rx_tx_db, low-gain receive over that transmit (the low-gain model set's iso_db, D2)."""

    # receive 7.07 V/V (17.0 dB) in high gain and 0.5 V/V (-6.0 dB) in low gain; transmit 7e-5
    # and 7e-4 V/V (-83.1 and -63.1 dB): every ratio differs from the others
    ROWS = {"iso_rx.txt": 7.0 + 1.0j, "iso_tx.txt": 7e-5 + 0j, "iso_tx_lg.txt": 7e-4j,
            "iso_rx_lg.txt": -0.3 + 0.4j}

    def write(self, leave_out=()):
        for name, g in self.ROWS.items():
            if name in leave_out:
                continue
            write_wrdata(os.path.join(self.dir, name), ["frequency", "gd", "v(ant)"],
                         [[2.44e9, g, complex(1.2, 0.3)]])

    def test_all_figures(self):
        self.write()
        rc, figs, out = run_post("iso", self.dir)
        self.assertEqual(rc, 0, out)
        g_rx = abs(7.0 + 1.0j)
        self.assertAlmostEqual(figs["rx_tx_db"], 20 * math.log10(g_rx / 7e-5), delta=0.001)
        self.assertAlmostEqual(figs["rx_tx_lg_db"], 20 * math.log10(g_rx / 7e-4), delta=0.001)
        self.assertAlmostEqual(figs["gain_rx_lg_db"], 20 * math.log10(0.5), delta=0.001)
        self.assertAlmostEqual(figs["lg_rx_tx_db"], 20 * math.log10(0.5 / 7e-4), delta=0.001)
        # the two low-gain ratios differ by the receive step, 23.0 dB here
        self.assertAlmostEqual(figs["rx_tx_lg_db"] - figs["lg_rx_tx_db"],
                               20 * math.log10(g_rx / 0.5), delta=0.001)

    def test_missing_lowgain_runs_fail(self):
        for name in ("iso_tx_lg.txt", "iso_rx_lg.txt"):
            with self.subTest(missing=name):
                for f in os.listdir(self.dir):
                    os.remove(os.path.join(self.dir, f))
                self.write(leave_out=(name,))
                rc, _, out = run_post("iso", self.dir)
                self.assertEqual(rc, 1)
                self.assertIn("Error:", out)
                self.assertNotIn("rx_tx_db", out)


class TxSig(Folder):
    """post.py txsig: the largest voltage over every probed pair and the gate's late peak, on
    sines of known peaks; the largest picked whichever pair holds it; short or missing runs fail."""

    def write(self, peaks, t_end=12e-9, leave_out=None):
        names = [n for n in post.TXSIG_PAIRS + ["vdd_chip"] if n != leave_out]
        rows, n = [], int(t_end / 12.8074e-12)
        for i in range(n + 1):
            t = i * 12.8074e-12
            s = math.sin(2 * math.pi * 2.44e9 * t)
            rows.append([t] + [1.8 if k == "vdd_chip" else peaks.get(k, 0.1) * s for k in names])
        write_wrdata(os.path.join(self.dir, "txsig.txt"), ["time"] + names, rows)

    def test_largest_pair_in_both_orders(self):
        for big, small in (("m2b_gd", "m3b_gd"), ("m3b_gd", "m2b_gd")):
            with self.subTest(largest=big):
                self.write({big: 1.9, small: 1.85, "vg": 0.15})
                rc, figs, out = run_post("txsig", self.dir)
                self.assertEqual(rc, 0, out)
                self.assertAlmostEqual(figs["vdev_max_v"], 1.9, delta=0.005)
                self.assertIn(f"vdev_max_at: {big}", out)
                self.assertAlmostEqual(figs["vg_peak_v"], 0.15, delta=0.002)
                self.assertAlmostEqual(figs["vdd_chip_max_v"], 1.8, places=6)

    def test_short_and_missing_runs_fail(self):
        self.write({}, t_end=5e-9)
        rc, _, out = run_post("txsig", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("Error:", out)
        self.write({}, leave_out="m2b_gd")
        rc, _, out = run_post("txsig", self.dir)
        self.assertEqual(rc, 1)
        self.assertIn("m2b_gd", out)


class RowsTable(Folder):
    """tools/rows_table.py: the README's worst corner and margin, read from run folders."""

    def write(self, run, bench, corner, text):
        d = os.path.join(self.dir, run, "spec", bench, corner)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "post.log"), "w") as f:
            f.write(text)

    def table(self, params=None):
        import contextlib
        import io
        out = io.StringIO()
        cwd = os.getcwd()
        os.chdir(ROOT)
        args = ["rows_table.py", os.path.join(self.dir, "s"), os.path.join(self.dir, "e")]
        try:
            with contextlib.redirect_stdout(out):
                rc = rows_table.main(args + ([params] if params else []))
        finally:
            os.chdir(cwd)
        self.assertEqual(rc, 0)
        return {ln.split(" | ")[0].strip("| "): ln for ln in out.getvalue().splitlines()}

    def test_worst_and_margin_both_orders(self):
        # nf (max 5 dB) worst at ss_hot, then at ff_cold: the margin is read from the worst
        for hot, cold in ((4.2, 2.0), (2.0, 4.2)):
            for c, v in zip(rows_table.CORNERS, (3.0, hot, 2.5, cold, 3.5)):
                self.write("e", "noise", c, f"nf_db = {v}\n")
                self.write("s", "noise", c, f"nf_db = {v - 0.1}\n")
            row = self.table()["nf"]
            self.assertTrue(row.endswith("| 4.2 | 0.8 |"), row)
        # gain (min 12 dB): the least is the worst
        for c, v in zip(rows_table.CORNERS, (16.0, 13.5, 17.0, 18.0, 14.0)):
            self.write("e", "ac", c, f"gain_db = {v}\n")
        self.assertTrue(self.table()["gain"].endswith("| 13.5 | 1.5 |"))

    def test_void_run_is_none(self):
        for c in rows_table.CORNERS:
            self.write("e", "noise", c, "nf_db = 3.0\n")
        self.write("e", "noise", "ss_cold", "Error: noise: garbled\nnf_db = 1.0\n")
        row = self.table()["nf"]
        self.assertIn("none / none", row)
        self.assertTrue(row.endswith("| none | none |"), row)

    def test_model_column(self):
        # the model's column: nf_db worst (largest) over the corners in both orders, its tuning
        # from the f0 of each code, its gain from the model bench's command.log (the least of
        # each corner's best code), '-' for a row the model does not carry
        params = os.path.join(self.dir, "params")
        os.makedirs(params, exist_ok=True)
        f0 = [2.55e9 - 34e6 * k for k in range(8)]          # 2.55 .. 2.312 GHz, 34 MHz steps
        for hot, cold in ((4.2, 2.0), (2.0, 4.2)):
            for c, v in zip(rows_table.CORNERS, (3.0, hot, 2.5, cold, 3.5)):
                with open(os.path.join(params, f"lna_{c}.txt"), "w") as f:
                    f.write("# a test set\n" + f"nf_db {v}\n"
                            + "".join(f"f0_c{k}_hz {x:.6g}\n" for k, x in enumerate(f0)))
                d = os.path.join(self.dir, "e", "spec", "model", c)
                os.makedirs(d, exist_ok=True)
                g = 14.0 if c == "ss_hot" else 16.0
                with open(os.path.join(d, "command.log"), "w") as f:
                    f.write("".join(f"model_gain_c{k}_db = {g - abs(k - 3) * 0.5}\n"
                                    for k in range(8)) + "gain_err_db = 0.25\n")
            rows = self.table(params)
            self.assertTrue(rows["nf"].endswith("| 4.2 |"), rows["nf"])
        self.assertTrue(rows["tune_low"].endswith("| 2.312 |"), rows["tune_low"])
        self.assertTrue(rows["tune_high"].endswith("| 2.55 |"), rows["tune_high"])
        self.assertTrue(rows["tune_step"].endswith("| 34 |"), rows["tune_step"])
        self.assertTrue(rows["tune_center"].endswith("| 8 |"), rows["tune_center"])
        self.assertTrue(rows["gain"].endswith("| 14 |"), rows["gain"])
        self.assertTrue(rows["model_agreement"].endswith("| 0.25 |"), rows["model_agreement"])
        self.assertTrue(rows["s11"].endswith("| - |"), rows["s11"])
        # a set that is garbled gives 'none', never a number
        with open(os.path.join(params, "lna_ss_cold.txt"), "a") as f:
            f.write("iso_db eighty\n")
        self.assertTrue(self.table(params)["nf"].endswith("| none |"))

    def test_samples_least_and_greatest(self):
        for k, v in enumerate((15.9, 14.2, 16.6)):
            self.write("e", "ac", f"tt_sample_{k + 1}", f"gain_db = {v}\nstep_max_mhz = 39\n")
        row = self.table()["gain_mismatch"]
        self.assertIn("14.2 .. 16.6 (3 samples)", row)
        self.assertTrue(row.endswith("| 14.2 | 2.2 |"), row)


if __name__ == "__main__":
    unittest.main()
