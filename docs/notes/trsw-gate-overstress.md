# lna_trsw: the shunt switch's gate-drain voltage passed 1.98 V at ff_cold (design review B4)

- Failed: under +10 dBm from the transmitter, the shunt switch saw 2.016 V from gate to drain at
  ff_cold (`signoff sim signoff/lna.toml txsig --corner ff_cold`, schematic), over the 1.98 V
  that 1.8 V devices allow.
- Cause: the second inverter drove the gate to the full supply, which at the top of the supply
  range is the device's limit already; any swing of g below ground went over it.
- Fix: the inverter drives the gate through a res_high_po divider (8 um over 92 um of 0.35 um
  strip, about 100 kohm), so the gate sits at 0.92 vdd in transmit (1.82 V at 1.98 V) and at vss
  in receive; it draws about 20 uA in transmit only. Through the ~7 kohm the gate floats at RF and
  follows the drain through Cgd, which also lowered the switch's load on g in receive (NF at tt
  2.64 to 2.59 dB, noise bench, schematic). txsig (now probing the switch, M1, both cascodes and
  the bank switches pair by pair, and bounding the rest by the on-chip supply) gives
  vdev_max_v 1.974 V at ff_cold (a bank switch at the on-chip supply), 1.794 V at tt; v(g)
  0.107 V at tt, 0.162 V at ss_hot_cap_low (plan: 0.2 V), all five corners
  (`signoff sim signoff/lna.toml txsig --schematic --corner ...`, schematic).
