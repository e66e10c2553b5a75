# lgsettle: the bench's first runs (the deck, not the circuit)

- Failed (1): the first run of benches/lgsettle.sp (`signoff sim signoff/lna.toml lgsettle
  --corner tt --schematic --samples 0`) voided with "Error: bestcode: all eight codes gave the
  same gain at 2.44 GHz". Cause: the deck's `.save v(outp) v(outn) ...` left out v(vsup), which
  benches/bestcode.inc reads after its `op` (`let const.vddv = v(vsup)`); the supply read 0, so
  every code ran with its tune pins at 0 V. Fix: v(vsup) is in the deck's .save, as in tran.sp.
- Failed (2): an exploratory run with 600 ns a mode (toggles at 20 and 620 ns, end 1220 ns; the
  schematic at tt, vcas and the switched gates saved, not kept) read by the committed post with
  the deck's final timing (toggles at 20 and 420 ns, end 820 ns) failed with "the tone still
  moves 0.247 dB over the last 100 ns before 820.0 ns": the check that each mode's final level
  is read where it has settled, as meant. The same run gave the settling that sets the windows:
  within 1 dB 39 ns (down) and 86 ns (up) after the toggles, within 0.1 dB after 222 and 234 ns,
  vcas back within 2.5 mV of 1.3673 V after 500 ns (time constant about 100 ns). Fix: 400 ns a
  mode, where the last 100 ns of each move by less than 0.05 dB on the schematic at tt.
- Open: the windows are chosen on the schematic; the extracted core's vcas node may recover more
  slowly. If a mode is not settled by its segment's end the run fails (never a pass), and the
  segments must then grow.
