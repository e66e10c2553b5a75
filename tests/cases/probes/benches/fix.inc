* fix.inc -- a test input for tests/test_probes.py (not IP): the deck's fixture, included at its top.
Vsup vdd 0 1.8
Rbond vdd vdd_i 0.5
X1 in out vdd_i 0 amp
