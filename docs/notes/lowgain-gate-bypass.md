# Low-gain mode: the finger split cost high-gain gain; the switched gates' bypass went 0.5 -> 1 pF

- Measured: splitting the cascodes into finger groups (XM2A 2 um + XM2B 12 um to the tank, XM3A
  11 um + XM3B 12 um to vdd) with a 0.5 pF bypass on each switched gate took the high-gain gain
  at 2.44 GHz from 17.43 to 17.19 dB (`signoff sim signoff/lna.toml ac --corner tt --schematic
  --samples 0`, 2026-12-23, before and after the split).
- Cause, by two runs of the same command: the switched gate's bypass, 130 ohm at 2.44 GHz in
  series with XM2B's gate, lets its gate follow its source and adds to what the d1 node loses to
  ground (a 2 pF bypass gave 17.30 dB); the off group XM3B's junction and overlap at d1 cost
  0.03 dB (17.22 dB with it removed); the rest (about 0.1 dB) is the split's extra drain and source
  strips at d1 and on the tank.
- Fix: 1 pF on each switched gate (XCBH, XCBL: 22.4 um squares, as lna_bias's XCC): about half
  of the bypass's loss back; larger costs more charge from vcas at each toggle (1 pF x 1.4 V
  against 4.2 pF on vcas), which lg_settle judges. High gain at tt, schematic: 17.26 dB.
