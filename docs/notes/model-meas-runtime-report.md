# Model bench's top: lines the simulator adds after the figures

- Failed: the interface asks model/lna_model_meas.sv to print its nine `name = value` lines and
  nothing else. Built and run exactly as the interface gives it (verilator --binary -j 1 ...,
  then `lna_model_meas +lna_params=tests/cases/lna_model_params_example.txt`), the run printed
  the nine lines, then `- model/lna_model_meas.sv:92: Verilog $finish` and a three-line summary
  (`- S i m u l a t i o n   R e p o r t: Verilator 5.046 ...`, `- Verilator: $finish at 2us; ...`,
  `- Verilator: cpu ...`), all on standard output.
- Cause: Verilator 5.046's runtime prints a line at every $finish (include/verilated.cpp,
  vl_finish, unconditional) and the generated main prints the summary at the end unless the run
  is given `+verilator+quiet`.
- Fix: the top ends without $finish (the run stops when no event is left), which drops the first
  line; the summary goes only with `+verilator+quiet` on the run's command line, which the
  interface fixes and this branch does not own. With it the output is the nine lines alone
  (`make model-tb` runs it so and requires exactly nine lines). Without it, three lines starting
  "- " follow the figures; the model bench must pass `+verilator+quiet` or read only
  `name = value` lines (left to the lead: the interface and benches/model.py).
