#!/usr/bin/env python3
"""run.py -- runs the measurement tests (tests/test_meas.py), the compression budget's
(tests/test_compress.py), the model's fit and bench tests (tests/test_model.py), the datasheet readers' tests (tests/test_datasheet.py), the benches'
probes against the schematic (tests/test_probes.py: every device probe and noise group names a
real device, which needs the kit under PDK_ROOT) and the integration views' tests
(tests/test_views.py: the Verilog stubs against their subcircuits, the antenna check on cells
drawn at test time, which needs magic and $PYTHON_EXE's klayout.db), and prints their tally.

A case listed in KNOWN_MISSES that fails is printed as a listed miss and does not fail the run;
any other failure does. The last line is 'N passed, N failed'.
"""

import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

# test id -> why it stays in though it fails (none at present)
KNOWN_MISSES = {}


def main():
    suite = unittest.defaultTestLoader.loadTestsFromNames(
        ["tests.test_meas", "tests.test_compress", "tests.test_model", "tests.test_datasheet",
         "tests.test_probes", "tests.test_views"])
    result = unittest.TextTestRunner(verbosity=2, stream=sys.stdout).run(suite)
    bad = result.failures + result.errors
    listed = [(t, e) for t, e in bad if t.id() in KNOWN_MISSES]
    unlisted = [(t, e) for t, e in bad if t.id() not in KNOWN_MISSES]
    for t, _ in listed:
        print(f"listed miss: {t.id()}: {KNOWN_MISSES[t.id()]}")
    for t, _ in unlisted:
        print(f"FAILED: {t.id()}")
    passed = result.testsRun - len(bad)
    print(f"tests: {passed} passed, {len(unlisted)} failed")
    return 1 if unlisted or result.testsRun == 0 else 0


if __name__ == "__main__":
    sys.exit(main())
