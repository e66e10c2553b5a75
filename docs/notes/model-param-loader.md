# Model: loading the parameter file under Verilator 5.046

- Tried first, in small trials (build/trial, not kept): real ports, string compare, $fopen and
  $fgets (a last line without a newline is read), $value$plusargs with %s and %d, $ln, $exp,
  $sqrt, $cos, $sin, $tanh, 64-bit unsigned shifts and products, a hierarchical function call,
  and $fatal, which exits 1 and prints on standard output. All work as the standard says; $sscanf
  does not (below).

- Failed (1), in the trial, before the loader was written: reading a line with
  `$sscanf(line, "%s %g %s", ...)` and taking a count of 2 as a good line. Under Verilator 5.046
  the count is -1 whenever the line ends before the last conversion, good lines included
  ("fc_hz 2.44e9" gives -1 with both values read), and garbled values give the same -1 ("2.6.6"
  reads 2.6, "2e" reads 2), so the count cannot tell a good line from a bad one.
- Fix (1): the loader splits the line into fields itself, wants exactly two, checks the value's
  form by hand ([+-] digits [. digits] [e [+-] digits]) and only then converts it with $sscanf;
  a value that is not finite (1e999) is refused too. tests/cases/lna_model_params_bad_*.txt hold
  one bad set each (missing, unknown and repeated key, a garbled value, a unit after a value, a
  value past the largest real, vsat_v under the knee's output); `make model-tb` requires each,
  and a missing file, to stop the model with its own message.
- Failed (2): with the values kept in an associative array (`real val[string]`) and the per-code
  keys built with $sformatf in a loop, `verilator --cc` stopped with "Internal Error:
  ../V3Number.h:198: `num` member accessed when data type is STRING" (lint passed). Small trials
  of each construct alone compiled; the case was not reduced further.
- Fix (2): no associative array. The keys stand in a queue in a fixed order (the seven scalars,
  then f0, g0, bw of each code) and the values and their line numbers in queues indexed by the
  key's place.
- Not run: Icarus 13 does not compile the model (`ref` arguments and the string method getc are
  not supported there); the generator is integer arithmetic only, so another simulator that takes
  the file would give the same sequence, but that was not tried.
