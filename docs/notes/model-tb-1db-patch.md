# Model bench: a parameter 1 dB off is caught (run once by hand, not in CI)

- Planted: tests/faults/model_param_1db.patch, a deliberate test bug applied to a copy of the
  project, never to the product files: code 3's bandpass input gain is computed from g0 + 1 dB.

      -      b_in[c] = 10.0 ** (g0_db[c] / 20.0) * (1.0 - r);
      +      b_in[c] = 10.0 ** ((g0_db[c] + (c == 3 ? 1.0 : 0.0)) / 20.0) * (1.0 - r);

- Run (2026-12-23, once by hand, in a copy made by `git archive` of branch h8-model at
  4f0eeba, which holds the patch and the final bench):

      mkdir -p copy && git archive HEAD | tar -x -C copy && cd copy
      patch -p1 < tests/faults/model_param_1db.patch
      mkdir -p build/model/tb
      verilator --binary -j 1 --Mdir build/model/tb -o lna_model_tb --top-module lna_model_tb \
        model/lna_model.sv model/lna_model_tb.sv
      build/model/tb/lna_model_tb +lna_params=tests/cases/lna_model_params_example.txt

- Result: exit 1, 4 of 25 checks FAIL (the 21 others PASS, as on the unpatched model):

      FAIL (a) code 3 at f0 2.4393 GHz: tone gain 17.3398 dB, g0 16.3400 dB, diff 0.9998 dB (tol 0.05)
      FAIL (a) code 3 at 2.44 GHz: tone gain 17.3397 dB, gain_db 16.3399 dB, diff 0.9998 dB (tol 0.1)
      FAIL (d) code 3, seed 1, 1048576 samples: NF 3.1377 dB, nf_db 2.6600 dB, diff 0.4777 dB (tol 0.05)
      FAIL (d) code 3, seed 2: NF 3.1430 dB, diff 0.4830 dB (tol 0.05); samples equal to seed 1's: 0
      [135294126000] %Fatal: lna_model_tb.sv:274: Assertion failed in lna_model_tb.unnamedblk3:
        lna_model_tb: tests/cases/lna_model_params_example.txt: 4 of 25 checks FAIL

- Why (d) fails too: on the example set code 3 is the best code at 2.44 GHz, where the noise run
  is made; its output noise is 1 dB above what g0_c3_db predicts, read as F - 1 26% high. The
  relative checks (b, c, e, f) do not see a gain offset, as they should not.
- The unpatched model passes all 25 on the same set (`make model-tb`, with the example set copied
  to model/params/lna_tt.txt in the worktree for the run and not committed).
