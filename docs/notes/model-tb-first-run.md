# Model bench: two slips of the bench itself on its first runs

- Failed (1): Verilator stopped the build with IMPLICITSTATIC on variables declared with an
  initialiser inside the bench's `initial` block (`real w0 = 2 pi (2.44 GHz - fc_hz) TS_S`).
  Cause: such a variable is static and takes its value once at time 0, before the bench has read
  the file, so w0 would have used fc_hz = 0 (a tone 2.44 GHz off). Fix: `automatic` on each one.
- Failed (2): check (f) at P1dB + 20 dB failed with the output "0.1950 V" against vsat_v 0.1950 V
  (`make model-tb` on the example set). Cause: the output, referred to the compression run
  through the -60 dBm tone's gain, reads 0.0002 dB high (that tone's own compression), and deep
  in the limit tanh is 1 to the last bit, so "below vsat_v" cannot hold. Fix: the output may not
  pass vsat_v by more than 0.01 dB; the tb's header says so.
- Failed (3): check (c) with its tones at -35 dBm each (the model bench's level) failed on a
  stand-in set like ss_hot (P1dB -28.5 dBm, a1 5.0, hand-written in build/, not kept): IIP3
  -19.191 dBm against 10 log10(10 a1/a3) = -18.864 dBm, 0.33 dB low, outside 0.3 dB. Cause: the
  two-tone method reads low by -10 log10(1 - 3 q), q = (a3/a1) A^2 = 0.1087 x 10^((Pin - P1dB)/10),
  the fundamentals' own compression; it grows as P1dB falls towards the tones. Fix: the tb's
  tones sit 20 dB under p1db_dbm (bias 0.014 dB whatever P1dB is) and the tolerance is 0.1 dB; the
  same set then reads -18.875 dBm. Open: the model bench's IIP3 keeps the interface's -35 dBm and
  so reads 0.09 dB low at tt (P1dB -23.05 dBm) and more at a corner of lower P1dB.
