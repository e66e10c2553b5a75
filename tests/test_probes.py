"""Every probe inside the schematic names a real device (design review D4).

The benches reach into the hierarchy by path (@m.xlna.xcore.xcas.xm1.msky...[id], noise
generators, nets inside instances) and post.py groups the noise generators by path prefix
(NOISE_GROUPS); a device renamed in spice/ leaves such a path naming nothing, which no row bench
sees (margins, noiseshare and the block benches are outside CI's sign-off). Here every deck in
benches/ and benches/blocks/ is resolved against the schematic as it is (tools/probe_paths.py:
the decks' own instance lines, the .subckt definitions under spice/, the kit's subcircuits), and
so is every prefix of NOISE_GROUPS against the noiseshare bench's deck, named by
signoff/lna.toml. No device name is typed in here.

The resolver's own cases (tests/cases/probes/: two small levels and a deck with one probe of each
form) are made to slip one line at a time: a renamed or missing device, a net that is not
there, a kit device of the wrong kind, a garbled deck and a missing spice file must all fail.
"""

import glob
import os
import shutil
import sys
import tempfile
import tomllib
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "probes")
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import probe_paths as pp  # noqa: E402
import post  # noqa: E402


def bench_decks(root=ROOT):
    decks = sorted(glob.glob(os.path.join(root, "benches", "*.sp"))
                   + glob.glob(os.path.join(root, "benches", "blocks", "*.sp")))
    if not decks:
        raise pp.ProbeError(f"no decks under {root}/benches")
    return decks


def noiseshare_deck(config=os.path.join(ROOT, "signoff", "lna.toml")):
    """The deck of the bench whose post is post.py noiseshare, as the configuration names it."""
    with open(config, "rb") as f:
        cfg = tomllib.load(f)
    decks = [b["deck"] for b in cfg.get("bench", [])
             if "deck" in b and b.get("post", "").split()[-1:] == ["noiseshare"]]
    if len(decks) != 1:
        raise pp.ProbeError(f"{config}: {len(decks)} noiseshare benches")
    return os.path.join(ROOT, decks[0])


class Benches(unittest.TestCase):
    """The project's decks and noise groups against the schematic as it stands."""

    def test_every_probe_resolves(self):
        bad, total = [], 0
        for d in bench_decks():
            try:
                b, n = pp.Deck(d).unresolved()
            except pp.ProbeError as e:
                b, n = [f"{os.path.relpath(d, ROOT)}: {e}"], 0
            bad += b
            total += n
        if bad:
            self.fail("probes that name no device or net:\n" + "\n".join(bad))
        self.assertGreater(total, 100)      # margins, txsig and the block benches alone hold more

    def test_noise_groups_name_the_schematics_devices(self):
        deck = pp.Deck(noiseshare_deck())
        bad = pp.group_problems(deck, post.NOISE_GROUPS)
        if bad:
            self.fail("noise groups against the schematic:\n" + "\n".join(bad))


class Resolver(unittest.TestCase):
    """tools/probe_paths.py on tests/cases/probes, slipped one line at a time in a copy."""

    def setUp(self):
        self.dir = tempfile.mkdtemp(prefix="probes-")
        self.root = os.path.join(self.dir, "case")
        shutil.copytree(CASES, self.root)
        self.deck = os.path.join(self.root, "benches", "deck_ok.sp")

    def tearDown(self):
        shutil.rmtree(self.dir, ignore_errors=True)

    def slip(self, rel, old, new):
        path = os.path.join(self.root, rel)
        with open(path) as f:
            text = f.read()
        self.assertIn(old, text)
        with open(path, "w") as f:
            f.write(text.replace(old, new, 1))

    def unresolved(self):
        return pp.Deck(self.deck, root=self.root).unresolved()

    def test_correct_probes_pass(self):
        bad, n = self.unresolved()
        self.assertEqual(bad, [])
        # 3 @ probes, 2 nets in v(), 5 generators (onoise_spectrum is ngspice's own), 1 element
        # node; the @m.x1.xm9 of the comment is not read
        self.assertEqual(n, 11)

    def test_renamed_device_fails(self):
        self.slip("spice/amp.spice", "XM1 d in", "XM1A d in")
        bad, _ = self.unresolved()
        self.assertEqual(len(bad), 2, bad)        # its @ probe and its noise generator
        self.assertTrue(all("x1.xm1.msky130_fd_pr__nfet_01v8_lvt" in b and "no instance xm1" in b
                            for b in bad), bad)
        self.assertIn("deck_ok.sp:10:", bad[0])

    def test_missing_device_fails(self):
        self.slip("benches/deck_ok.sp", "@m.x1.xbuf.xmb.", "@m.x1.xbuf.xmc.")
        bad, _ = self.unresolved()
        self.assertEqual(len(bad), 1, bad)
        self.assertIn("xmc", bad[0])
        self.slip("spice/amp.spice", "R1 d out 10\n", "")
        bad, _ = self.unresolved()
        self.assertEqual(len(bad), 2, bad)
        self.assertIn("no r device r1 in amp", bad[1])

    def test_kit_device_of_another_kind_fails(self):
        # XMB is a pfet: the nfet's inner device is not inside it
        self.slip("benches/deck_ok.sp", "xmb.msky130_fd_pr__pfet_01v8", "xmb.msky130_fd_pr__nfet_01v8")
        bad, _ = self.unresolved()
        self.assertEqual(len(bad), 1, bad)
        self.assertIn("sky130_fd_pr__pfet_01v8", bad[0])

    def test_net_not_there_fails(self):
        self.slip("benches/deck_ok.sp", "v(x1.xbuf.n1)", "v(x1.xbuf.n2)")
        bad, _ = self.unresolved()
        self.assertEqual(len(bad), 1, bad)
        self.assertIn("no net n2 in buf", bad[0])
        self.slip("benches/deck_ok.sp", "Itap 0 x1.d", "Itap 0 x1.dd")
        bad, _ = self.unresolved()
        self.assertEqual(len(bad), 2, bad)
        self.assertIn("v(x1.dd)", bad[1])

    def test_garbled_decks_fail(self):
        garbles = [
            ("benches/deck_ok.sp", "@m.x1.xm1.msky", "@m.x1..xm1.msky", "no device probe"),
            ("benches/deck_ok.sp", ".endc\n", "", "no .endc"),
            ("spice/buf.spice", ".ends buf\n", "", "no .ends"),
            ("spice/amp.spice", "xbuf out vss buf", "xbuf", "names no subcircuit"),
            ("benches/fix.inc", "X1 in out vdd_i 0 amp", "X1 in out vdd_i 0 amp\n%% garbage", "not an element line"),
        ]
        for rel, old, new, says in garbles:
            with self.subTest(garble=says):
                self.tearDown()
                self.setUp()
                self.slip(rel, old, new)
                with self.assertRaises(pp.ProbeError) as cm:
                    self.unresolved()
                self.assertIn(says, str(cm.exception))
        with open(self.deck, "wb") as f:
            f.write(b"* not text\n\xff\xfe\x00\n")
        with self.assertRaisesRegex(pp.ProbeError, "cannot be read as text"):
            self.unresolved()

    def test_missing_spice_file_fails(self):
        os.remove(os.path.join(self.root, "spice", "buf.spice"))   # a level no include names
        with self.assertRaisesRegex(pp.ProbeError, "no subcircuit buf"):
            self.unresolved()
        self.tearDown()
        self.setUp()
        os.remove(os.path.join(self.root, "spice", "amp.spice"))   # one the deck includes
        with self.assertRaisesRegex(pp.ProbeError, "spice/amp.spice: no such file"):
            self.unresolved()
        self.tearDown()
        self.setUp()
        for f in glob.glob(os.path.join(self.root, "spice", "*.spice")):
            os.remove(f)
        self.slip("benches/deck_ok.sp", ".include spice/amp.spice\n", "")
        with self.assertRaisesRegex(pp.ProbeError, "no spice files"):
            self.unresolved()

    def test_missing_kit_fails(self):
        with self.assertRaisesRegex(pp.ProbeError, "no file"):
            pp.Deck(self.deck, root=self.root, pdk_root=os.path.join(self.dir, "nokit"))

    def test_no_decks_fail(self):
        with self.assertRaises(pp.ProbeError):
            bench_decks(self.dir)


class Groups(unittest.TestCase):
    """group_problems on the case deck: each prefix must name a device of its own, and every
    MOS and resistor under the groups' instances must fall in one."""

    GOOD = [("in", ["x1.xm1."]), ("load", ["x1.xr1", "x1.r1"]), ("buf", ["x1.xbuf."])]

    def setUp(self):
        self.deck = pp.Deck(os.path.join(CASES, "benches", "deck_ok.sp"), root=CASES)

    def test_good_groups_pass(self):
        self.assertEqual(pp.group_problems(self.deck, self.GOOD), [])

    def test_prefix_of_no_device_fails(self):
        groups = [("in", ["x1.xm2."])] + self.GOOD[1:]
        bad = pp.group_problems(self.deck, groups)
        self.assertIn("group in: prefix x1.xm2. names no device of", bad[0])
        self.assertIn("device x1.xm1.msky130_fd_pr__nfet_01v8_lvt (m) falls in no noise group",
                      bad[1])
        self.assertEqual(len(bad), 2, bad)

    def test_device_in_no_group_fails(self):
        groups = self.GOOD[:2]
        bad = pp.group_problems(self.deck, groups)
        self.assertEqual(bad, ["device x1.xbuf.rb (r) falls in no noise group",
                               "device x1.xbuf.xmb.msky130_fd_pr__pfet_01v8 (m) falls in no noise group"])

    def test_prefix_shadowed_by_an_earlier_group_fails(self):
        groups = [("all", ["x1."])] + self.GOOD
        bad = pp.group_problems(self.deck, groups)
        self.assertEqual(len(bad), 4, bad)
        self.assertTrue(all("an earlier prefix took" in b for b in bad), bad)

    def test_no_groups_fail(self):
        self.assertEqual(pp.group_problems(self.deck, []), ["no noise groups"])


if __name__ == "__main__":
    unittest.main()
