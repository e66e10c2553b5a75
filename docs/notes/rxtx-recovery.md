# Receive after transmit: set by M1's gate feed (design review B8); 0.35 us since the switch is drawn

- Measured: after tx falls, the receive gain is back within 0.05 dB in 1595 ns and within 1 dB
  in 695 ns at tt on the first cut (`signoff sim signoff/lna.toml rxtx --corner tt`, schematic);
  on the drawn core, 1440 ns and 585 ns (the same command, extracted, after the steering re-split).
- Cause: in transmit the shunt switch holds g at vss; on release g recharges from vg through the
  110 kohm gate feed against about 3.3 pF (the 2.9 pF series MIM, whose antenna side sits at 0 V
  DC, and M1's gate): tau about 360 ns, and 0.05 dB needs about 5 tau.
- Not shortened: a smaller series MIM (1.5 pF: tau about 210 ns) needs 1.5 nH more Lg (about
  0.1 dB of NF) and doubles the match's sensitivity to the cap corner; a fast-charge switch
  across the gate feed needs a pulse from tx's falling edge and a new port on the core. Both cost
  the main figure or the plan's ports for a time that is about 1% of a 150 us inter-frame space.
- Since lna_trsw is drawn (XCS 38 -> 30 um, 2.9 -> 1.8 pF, re-sized for the drawn switch's load
  on g: trsw-drawn-g-load.md) the recovery is shorter: within 1 dB after 210 ns and within
  0.05 dB after 350 ns (`signoff sim signoff/lna.toml rxtx --corner tt --samples 0`, 2026-12-23,
  lna_core and lna_trsw extracted), and the wake-up from power-up 337-1182 ns over the corners
  (tran, release run). The smaller XCS needed no more Lg: the drawn load on g took its place.

## Issue 18: slower than on issue 13's tree

What was seen: the README's `make` on a clean clone of 6e0b4a9 (rxtx at tt, both cells extracted,
2026-12-23) reads recovery_1db_ns 335 and recovery_ns 490 against 210 and 350 ns above. No row
judges it. Likely cause, not separated by a run: the low-gain mode (issue 14) put its drivers and
two 1 pF bypasses on vcas, which tx pulls to vss through XMTX while XMPC's 20 uA recharges it
(lgsettle's note puts vcas's own recovery near 100 ns a time constant). Not mended in issue 18; a
run with vcas and ghg saved through a tx release would tell.
