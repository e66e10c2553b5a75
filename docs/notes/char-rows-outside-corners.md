# make char failed on rows judged outside their corners

- What failed: the first `make model-params plots` (2026-12-23) stopped in its char step with
  `make: *** [Makefile: char] Error 1`, though every run of ac, noise, iso, p1db and nfsweep at
  the five corners had finished and printed its figures.
- Cause: `signoff sim ... --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low` puts every row at
  all five corners, in place of each row's own. The tuning rows, which the specification sets at
  tt alone, were then judged where it does not judge them and missed there: tune_low 2.444 GHz at
  ss_hot_cap_low, tune_high 2.435 GHz at ss_hot, tune_step 40.231 MHz at ss_cold (build/char.log).
  signoff sim exits 1 when a binding row is missed (a missed stretch row, nf_tt at ss_hot, left
  its exit at 0 in `signoff sim signoff/lna.toml noise --corner ss_hot`), and the recipe runs
  under pipefail.
- Fix: the char recipe keeps signoff sim's log, prints each miss as judged at a corner of this
  run and not a sign-off, fails on a row 'not measured' (a void run, which also exits 1: found by the tempco run's
  helper with a broken header include) and on any other exit (above 1); its readers also fail
  on a missing or void run:
  tools/model_params.py and tools/datasheet_plots.py each fail on one (tests/test_model.py
  Generator, tests/test_datasheet.py). The rows themselves are judged by `signoff run`, at
  their own corners.
