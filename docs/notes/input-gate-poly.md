# lna_cascode: M1's gate poly was in no netlist (design review B3)

- Failed: the first cut's NF counted no gate resistance: the kit's MOS models carry none and a
  capacitance-only extraction adds none, yet M1's gate poly is in series with the antenna.
- Cause: the series resistance of the input loop is a property of the drawing, not of the
  device model.
- Fix: M1's fingers are contacted at both ends; lna.spice carries the drawn value as Rgpoly,
  48.2 ohm/sq x (5 / 0.15) / 12 / 40 fingers = 3.35 ohm, between g and the core's g pin. It
  costs 0.056 of F-1 at tt: NF 2.59 to 2.80 dB (`signoff sim signoff/lna.toml noiseshare
  --schematic --corner tt`, share_lines). Shorter fingers would cut it (80 of 2.5 um: 0.84 ohm)
  at the cost of more drain and source perimeter; not taken while NF holds with margin.
