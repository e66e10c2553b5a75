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
