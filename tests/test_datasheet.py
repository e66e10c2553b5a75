"""Tests of the datasheet's readers (tools/datasheet_plots.py, tools/datasheet_table.py).

Each builds a run folder as signoff leaves it (spec/BENCH/CORNER/ with run.log, cells.spice and
the files the decks write), with signals whose answers are known from their definitions: tight
enough to catch a factor of 2 or a swapped sign, unequal values in both orders wherever a worst
or a best is picked, and missing, void or garbled input, which must fail or print 'none'.
They need no matplotlib and no simulator.
"""

import cmath
import math
import os
import shutil
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import lnameas as m  # noqa: E402
import post  # noqa: E402
import datasheet_plots as dp  # noqa: E402
import datasheet_table as dt  # noqa: E402

EXTRACTED = ("* The cells of bench x\n* lna_trsw, extracted by Magic\n.subckt lna_trsw a\n.ends\n"
             "* lna_core, extracted by Magic\n.subckt lna_core a\n.ends\n")
SCHEMATIC = "* The cells of bench x\n* lna_trsw\n.subckt lna_trsw a\n.ends\n* lna_core\n"
# the drawn core extracted, the switch from its schematic (runs made before lna_trsw was drawn)
CORE_ONLY = ("* The cells of bench x\n* lna_trsw\n.subckt lna_trsw a\n.ends\n"
             "* lna_core, extracted by Magic\n.subckt lna_core a\n.ends\n")
K_T0_4R = 4 * 1.380649e-23 * 290.0 * 50.0


class Run(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp(prefix="datasheet-")

    def tearDown(self):
        shutil.rmtree(self.run, ignore_errors=True)

    def bench(self, bench, corner, cells=EXTRACTED, log="ok\n", post_log=None):
        d = os.path.join(self.run, "spec", bench, corner)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "run.log"), "w") as f:
            f.write(log)
        if cells is not None:
            with open(os.path.join(d, "cells.spice"), "w") as f:
                f.write(cells)
        if post_log is not None:
            with open(os.path.join(d, "post.log"), "w") as f:
                f.write(post_log)
        return d


def write_wrdata(path, names, rows):
    with open(path, "w") as f:
        f.write(" " + "  ".join(names) + "\n")
        for r in rows:
            f.write(" " + "  ".join(f"{v:.10e}" for v in r) + "\n")


# ---------------------------------------------------------------- the plots' readers

class NfCurve(Run):
    """NF = 10 log10(1 + inoise^2 / 4kT0R), T0 = 290 K: NF from 2.0 to 3.5 dB along the sweep."""

    def sweep(self, corner="tt", code="const.bestk = 3.0000000000e+00\n"):
        d = self.bench("nfsweep", corner)
        f = [2.30e9 + 10e6 * k for k in range(31)]
        want = [2.0 + 0.05 * k for k in range(31)]
        inoise = [math.sqrt(K_T0_4R * (10 ** (n / 10) - 1)) for n in want]
        write_wrdata(os.path.join(d, "nfsweep.txt"), ["frequency", "inoise_spectrum",
                     "onoise_spectrum"], [[a, b, 3 * b] for a, b in zip(f, inoise)])
        if code is not None:
            with open(os.path.join(d, "nfsweep_code.txt"), "w") as fh:
                fh.write(code)
        return d, f, want

    def test_known_answer(self):
        _, f, want = self.sweep()
        ff, nf, code = dp.nf_curve(self.run, "tt")
        self.assertEqual(code, 3)
        self.assertEqual(len(nf), 31)
        for a, b in zip(ff, f):
            self.assertAlmostEqual(a, b, delta=1.0)
        for a, b in zip(nf, want):
            self.assertAlmostEqual(a, b, places=6)

    def test_noise_point_read_from_the_noise_bench(self):
        d = self.bench("noise", "tt")
        x = math.sqrt(K_T0_4R * (10 ** 0.3 - 1))
        with open(os.path.join(d, "noise_all.txt"), "w") as fh:
            fh.write(f"frequency = 2.44e9\ninoise_spectrum = {x:.10e}\n")
        self.assertAlmostEqual(dp.nf_point(self.run, "tt"), 3.0, places=6)
        self.assertIsNone(dp.nf_point(self.run, "ss_hot"))     # not run there: no mark

    def test_missing_code_fails(self):
        self.sweep(code=None)
        with self.assertRaises(m.MeasureError):
            dp.nf_curve(self.run, "tt")

    def test_code_out_of_range_fails(self):
        self.sweep(code="const.bestk = 9\n")
        with self.assertRaises(m.MeasureError):
            dp.nf_curve(self.run, "tt")

    def test_void_run_fails(self):
        d, _, _ = self.sweep()
        with open(os.path.join(d, "run.log"), "a") as fh:
            fh.write("Error: no such vector inoise_spectrum\n")
        with self.assertRaises(m.MeasureError):
            dp.nf_curve(self.run, "tt")

    def test_garbled_file_fails(self):
        d, _, _ = self.sweep()
        with open(os.path.join(d, "nfsweep.txt"), "a") as fh:
            fh.write(" 2.61e9 garbage 1\n")
        with self.assertRaises(m.MeasureError):
            dp.nf_curve(self.run, "tt")

    def test_missing_run_fails(self):
        with self.assertRaises(m.MeasureError):
            dp.nf_curve(self.run, "tt")

    def test_unfinished_run_fails(self):
        d, _, _ = self.sweep()
        os.remove(os.path.join(d, "run.log"))
        with self.assertRaises(m.MeasureError):
            dp.nf_curve(self.run, "tt")


class AcCurves(Run):
    """Eight codes; code K's gain at 2.44 GHz and its reflection are set per code, so the best
    code and its S11 (20 log10 |gamma|, incident half the 2 V EMF) are known."""

    FREQS = [2.43e9, 2.44e9, 2.45e9]

    def codes(self, best, corner="tt"):
        d = self.bench("ac", corner, post_log="gain_db = 1\n")
        for k in range(8):
            g = 5.0 + k * 0.1 + (3.0 if k == best else 0.0)          # V/V at 2.44 GHz
            gamma = 0.05 * (k + 1) * cmath.exp(1j * 0.7)             # |gamma| by code
            rows = []
            for i, fr in enumerate(self.FREQS):
                gd = g * (1.0 if fr == 2.44e9 else 0.5) * cmath.exp(-1j * i)
                va = (post.EMF_AC / 2) * (1 + gamma * (1 + 0.5 * i))
                rows.append([fr, gd.real, gd.imag, va.real, va.imag])
            write_wrdata(os.path.join(d, f"ac_main_{post.bits(k)}.txt"),
                         ["frequency", "gd", "gd", "v(ant)", "v(ant)"], rows)
        return d

    def check_best(self, best):
        self.codes(best)
        f, s11, code = dp.s11_curve(self.run, "tt")
        self.assertEqual(code, best)
        g = 0.05 * (best + 1)
        for i, s in enumerate(s11):
            self.assertAlmostEqual(s, 20 * math.log10(g * (1 + 0.5 * i)), places=6)

    def test_best_code_high(self):
        self.check_best(6)

    def test_best_code_low(self):
        self.check_best(1)

    def test_gain_curves_in_db(self):
        self.codes(4)
        curves = dp.gain_curves(self.run, "tt")
        self.assertEqual(len(curves), 8)
        f, g = curves[4]
        self.assertEqual(len(f), 3)
        self.assertAlmostEqual(g[1], 20 * math.log10(5.4 + 3.0), places=6)
        self.assertAlmostEqual(g[0], 20 * math.log10((5.4 + 3.0) * 0.5), places=6)
        f, g = curves[2]
        self.assertAlmostEqual(g[1], 20 * math.log10(5.2), places=6)

    def test_missing_code_file_fails(self):
        d = self.codes(2)
        os.remove(os.path.join(d, "ac_main_111.txt"))
        with self.assertRaises(m.MeasureError):
            dp.s11_curve(self.run, "tt")
        with self.assertRaises(m.MeasureError):
            dp.gain_curves(self.run, "tt")

    def test_void_post_fails(self):
        d = self.codes(2)
        with open(os.path.join(d, "post.log"), "w") as fh:
            fh.write("Error: ac: code 0: no gain peak inside 2.000-2.900 GHz\n")
        with self.assertRaises(m.MeasureError):
            dp.s11_curve(self.run, "tt")


class Compression(Run):
    """A stepped run whose gain is 20 dB for twelve steps, then falls 0.4 dB a step: the 1 dB
    point lies half-way between the steps at -27 and -26 dBm, at -26.5 dBm. The first half of
    each step is 3 dB low (settling), which a read outside the last half would show."""

    @staticmethod
    def gain_of_step(k):
        return 20.0 if k < 12 else 20.0 - 0.4 * (k - 11)

    def stepped(self, post_log=None, t_end=None):
        d = self.bench("p1db", "tt", post_log=post_log)
        f = m.F_CENTER
        dt_ = 25.6148e-12        # the deck's linearized step (benches/p1db.sp)
        step = post.P1DB_STEP_NS * 1e-9
        n = int(round((t_end or post.P1DB_STEPS * step) / dt_))
        with open(os.path.join(d, "p1db.txt"), "w") as fh:
            fh.write(" time  vd\n")
            for i in range(n):
                t = i * dt_
                k = min(int(t / step), post.P1DB_STEPS - 1)
                pin = post.P1DB_START_DBM + k
                amp = 10 ** (self.gain_of_step(k) / 20) * m.dbm_to_emf_peak(pin) / 2
                if t - k * step < step / 2:
                    amp *= 0.7           # still settling: the bench reads the last half alone
                fh.write(f" {t:.10e}  {amp * math.sin(2 * math.pi * f * t + 0.3):.10e}\n")
        return d

    def test_known_answer(self):
        self.stepped()
        pins, gains, ip1, gss = dp.compression_curve(self.run, "tt")
        self.assertEqual(len(pins), post.P1DB_STEPS)
        self.assertEqual(pins[0], post.P1DB_START_DBM)
        for k, g in enumerate(gains):
            self.assertAlmostEqual(g, self.gain_of_step(k), delta=0.01)
        self.assertAlmostEqual(gss, 20.0, delta=0.01)
        self.assertAlmostEqual(ip1, -26.5, delta=0.02)

    def test_agrees_with_the_bench_figure(self):
        self.stepped(post_log="ip1db_dbm = -26.500\ngain_ss_db = 20.0\n")
        self.assertAlmostEqual(dp.compression_curve(self.run, "tt")[2], -26.5, delta=0.02)

    def test_disagrees_with_the_bench_figure_fails(self):
        self.stepped(post_log="ip1db_dbm = -23.500\ngain_ss_db = 20.0\n")
        with self.assertRaises(m.MeasureError):
            dp.compression_curve(self.run, "tt")

    def test_short_run_fails(self):
        self.stepped(t_end=(post.P1DB_STEPS - 0.3) * post.P1DB_STEP_NS * 1e-9)
        with self.assertRaises(m.MeasureError):
            dp.compression_curve(self.run, "tt")

    def test_low_gain_bench_read_by_name(self):
        self.stepped()
        with self.assertRaises(dp.m.MeasureError):
            dp.compression_curve(self.run, "tt", "p1dblg")      # no low-gain run here

    def test_missing_file_fails(self):
        self.bench("p1db", "tt")
        with self.assertRaises(m.MeasureError):
            dp.compression_curve(self.run, "tt")


class NetlistKind(Run):
    def test_extracted(self):
        self.assertEqual(dp.netlist_kind(self.bench("ac", "tt")), "extracted")

    def test_schematic(self):
        self.assertEqual(dp.netlist_kind(self.bench("ac", "tt", cells=SCHEMATIC)), "schematic")

    def test_neither_fails(self):
        with self.assertRaises(m.MeasureError):
            dp.netlist_kind(self.bench("ac", "tt", cells="* lna_bank\n"))

    def test_missing_fails(self):
        with self.assertRaises(m.MeasureError):
            dp.netlist_kind(self.bench("ac", "tt", cells=None))

    def test_switch_from_its_schematic_fails(self):
        with self.assertRaises(m.MeasureError):
            dp.netlist_kind(self.bench("ac", "tt", cells=CORE_ONLY))

    def test_caption_names_the_netlist(self):
        self.bench("ac", "tt")
        self.bench("ac", "ss_hot")
        cap = dp.caption(self.run, "ac", ["tt", "ss_hot"])
        self.assertIn("lna_core and lna_trsw extracted", cap)
        self.assertIn("--corner tt,ss_hot", cap)

    def test_caption_of_mixed_netlists_fails(self):
        self.bench("ac", "tt")
        self.bench("ac", "ss_hot", cells=SCHEMATIC)
        with self.assertRaises(m.MeasureError):
            dp.caption(self.run, "ac", ["tt", "ss_hot"])


# ---------------------------------------------------------------- the table

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ss_hot_cap_low"]


class Table(Run):
    MAX_ROW = {"name": "nf", "figure": "noise.nf_db", "max": 5.0}
    MIN_ROW = {"name": "gain", "figure": "ac.gain_db", "min": 12.0}

    def figures(self, bench, name, values, cells=EXTRACTED):
        for c, v in zip(CORNERS, values):
            self.bench(bench, c, cells=cells, post_log=f"{name} = {v}\n")

    def test_max_row_worst_at_one_end(self):
        self.figures("noise", "nf_db", [3.0, 4.5, 2.0, 1.0, 3.5])
        cells, w, mg = dt.row_cells(self.run, self.MAX_ROW)
        self.assertEqual(cells, ["3 ext", "4.5 ext", "2 ext", "1 ext", "3.5 ext"])
        self.assertEqual((w, mg), (4.5, 0.5))

    def test_max_row_worst_at_the_other_end(self):
        self.figures("noise", "nf_db", [3.0, 1.0, 2.0, 4.5, 4.75])
        _, w, mg = dt.row_cells(self.run, self.MAX_ROW)
        self.assertEqual((w, mg), (4.75, 0.25))

    def test_min_row_takes_the_least(self):
        self.figures("ac", "gain_db", [16.0, 13.0, 17.0, 18.0, 14.0])
        _, w, mg = dt.row_cells(self.run, self.MIN_ROW)
        self.assertEqual((w, mg), (13.0, 1.0))
        self.figures("ac", "gain_db", [13.5, 16.0, 17.0, 18.0, 12.5])
        _, w, mg = dt.row_cells(self.run, self.MIN_ROW)
        self.assertEqual((w, mg), (12.5, 0.5))

    def test_a_miss_has_a_negative_margin(self):
        self.assertEqual(dt.worst_margin([4.0, 6.0], None, 5.0), (6.0, -1.0))
        self.assertEqual(dt.worst_margin([11.0, 13.0], 12.0, None), (11.0, -1.0))

    def test_schematic_mark(self):
        self.figures("noise", "nf_db", [3.0] * 5, cells=SCHEMATIC)
        cells, _, _ = dt.row_cells(self.run, self.MAX_ROW)
        self.assertEqual(cells, ["3 sch"] * 5)

    def test_echoed_figure_read_from_run_log(self):
        # aclg's deck echoes the supply power in each mode into its run.log; its post does not
        self.bench("aclg", "tt", log="pdc_hg_mw = 29.5\npdc_lg_mw = 29.25\n",
                   post_log="lg_gain_db = -1.3\n")
        self.assertEqual(dt.figure_of(self.run, "aclg", "tt", "pdc_lg_mw"), 29.25)
        self.assertEqual(dt.figure_of(self.run, "aclg", "tt", "lg_gain_db"), -1.3)
        self.assertIsNone(dt.figure_of(self.run, "aclg", "ss_hot", "pdc_lg_mw"))

    def test_mode_table_rows_and_printed_figures(self):
        self.figures("lgstep", "lg_step_db", [17.6, 16.0, 18.5, 19.0, 15.5])
        lines = dt.mode_table(self.run)
        step = [ln for ln in lines if ln.startswith("| lg_step ")][0]
        self.assertIn("| 17.6 ext | 16 ext | 18.5 ext | 19 ext | 15.5 ext | 15.5 | 0.5 |", step)
        nf = [ln for ln in lines if ln.startswith("| lg_nf ")][0]
        self.assertIn("| none | none | none | none | none | none | none |", nf)
        power = [ln for ln in lines if ln.startswith("| aclg.pdc_lg_mw ")][0]
        self.assertIn("printed (mW)", power)

    def test_mode_table_lists_both_transmit_ratios(self):
        # iso with lowgain high in transmit: high gain's receive over it (rx_tx_lg_db) and low
        # gain's (lg_rx_tx_db, one gain step less); each printed on its own line, by corner
        for c, (hg, lg) in zip(CORNERS, [(85.0, 67.5), (82.0, 64.0), (86.0, 68.5),
                                         (88.0, 70.5), (81.5, 63.5)]):
            self.bench("iso", c, post_log=f"rx_tx_lg_db = {hg}\nlg_rx_tx_db = {lg}\n")
        lines = dt.mode_table(self.run)
        new = [ln for ln in lines if ln.startswith("| iso.lg_rx_tx_db ")]
        old = [ln for ln in lines if ln.startswith("| iso.rx_tx_lg_db ")]
        self.assertEqual((len(new), len(old)), (1, 1))
        self.assertIn("| printed (dB) | 67.5 ext | 64 ext | 68.5 ext | 70.5 ext | 63.5 ext | | |",
                      new[0])
        self.assertIn("| printed (dB) | 85 ext | 82 ext | 86 ext | 88 ext | 81.5 ext | | |", old[0])

    def test_mode_table_iso_without_the_low_gain_ratio_prints_none(self):
        # an iso run from before design review D2 prints rx_tx_lg_db alone: lg_rx_tx_db is
        # 'none' there, never rx_tx_lg_db's figure
        self.bench("iso", "tt", post_log="rx_tx_lg_db = 85.0\n")
        self.bench("iso", "ss_hot", post_log="rx_tx_lg_db = 82.0\nlg_rx_tx_db = 64.0\n")
        self.bench("iso", "ss_cold", post_log="Error: iso: no transmit point\n")
        new = [ln for ln in dt.mode_table(self.run) if ln.startswith("| iso.lg_rx_tx_db ")][0]
        self.assertIn("| printed (dB) | none | 64 ext | none | none | none | | |", new)

    def test_corner_not_run_prints_none(self):
        self.figures("noise", "nf_db", [3.0, 4.0, 2.0, 1.0])
        cells, w, mg = dt.row_cells(self.run, self.MAX_ROW)
        self.assertEqual(cells[4], "none")
        self.assertEqual((w, mg), (None, None))

    def test_void_run_prints_none(self):
        self.figures("noise", "nf_db", [3.0, 4.0, 2.0, 1.0, 2.5])
        self.bench("noise", "ss_cold", post_log="Error: noise: input noise 0 is not positive\n")
        cells, w, _ = dt.row_cells(self.run, self.MAX_ROW)
        self.assertEqual(cells[2], "none")
        self.assertIsNone(w)

    def test_unknown_netlist_prints_none(self):
        self.figures("noise", "nf_db", [3.0] * 5)
        os.remove(os.path.join(self.run, "spec", "noise", "tt", "cells.spice"))
        cells, w, _ = dt.row_cells(self.run, self.MAX_ROW)
        self.assertEqual(cells[0], "none")
        self.assertIsNone(w)

    def test_row_at_tt_only(self):
        self.figures("ac", "f_low_ghz", [2.3, 2.5, 2.5, 2.5, 2.5])
        row = {"name": "tune_low", "figure": "ac.f_low_ghz", "max": 2.34, "corners": ["tt"]}
        cells, w, mg = dt.row_cells(self.run, row)
        self.assertEqual(cells, ["2.3 ext", "", "", "", ""])
        self.assertAlmostEqual(mg, 0.04, places=9)

    def test_samples(self):
        for s, v in enumerate([15.0, 17.0, 16.0], start=1):
            self.bench("ac", f"tt_sample_{s}", post_log=f"gain_db = {v}\n")
        row = {"name": "gain_mismatch", "figure": "ac.gain_db", "min": 12.0, "samples": 3}
        cells, w, mg = dt.row_cells(self.run, row)
        self.assertEqual(cells[0], "15 .. 17 ext (3 samples)")
        self.assertEqual((w, mg), (15.0, 3.0))
        self.bench("ac", "tt_sample_2", post_log="Error: ac: void\n")
        cells, w, _ = dt.row_cells(self.run, row)
        self.assertEqual(cells[0], "none (2 of 3 samples)")
        self.assertIsNone(w)

    def test_no_samples_prints_none(self):
        row = {"name": "gain_mismatch", "figure": "ac.gain_db", "min": 12.0, "samples": 3}
        cells, w, _ = dt.row_cells(self.run, row)
        self.assertEqual(cells[0], "none")
        self.assertIsNone(w)

    def test_empty_run_prints_no_number(self):
        os.makedirs(os.path.join(self.run, "spec"))
        lines = dt.table(self.run)
        rows = [ln for ln in lines if ln.startswith("| ") and not ln.startswith("| row ")]
        self.assertGreater(len(rows), 10)
        for ln in rows:
            cols = [c.strip() for c in ln.split(" | ")]
            self.assertEqual(cols[-2:], ["none", "none |"], ln)
            self.assertTrue(all(c in ("", "none") for c in cols[3:-2]), ln)


if __name__ == "__main__":
    unittest.main()
