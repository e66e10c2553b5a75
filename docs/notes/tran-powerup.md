# tran: the first power-up run did not start from a dead supply, then did not settle in 400 ns

- Failed (bench): the tran deck ramps vsup with pwl(0 0 20n vdd) but also gives it dc {vdd} for
  the best-code search; ngspice's log said "vsup: dc value used for op instead of transient
  time=0 value", so the transient began from a powered-up operating point.
- Fix: after the best-code search the deck sets `alter vsup dc = 0`; the operating point of the
  transient is then the dead circuit, and the ramp is a real power-up.
- Failed (circuit): from a dead supply the tone's amplitude took 1.66 us to settle within 0.05 dB
  (tran, tt, schematic); a 400 ns run ended unsettled and the post voided it.
- Cause: M1's gate gets its DC only through the 110 kohm gate resistor (>= 100 kohm for noise,
  design review R3), which must charge the 2.9 pF series MIM of the match and M1's 0.4 pF:
  tau = 110 kohm x 3.3 pF = 0.36 us, and 0.05 dB takes about 4.5 tau.
- Fix for now: the run is 3 us and the settle time is found in it, as R12 asks. A wake-up of
  1.7 us is within what a receiver's synthesiser takes to lock, but a start-up path that
  bypasses the gate resistor while the supply comes up would cut it to tens of ns (open).
