# The model's transmit gain in low gain read one gain step low (design review D2)

- Failed: the model bench, given a transmit check (`signoff sim signoff/lna.toml model --corner tt
  --samples 0`, extracted, on the committed model/params), prints tx_err_db 17.599 dB at tt, in
  low gain: the transistors' transmit gain at the best code (3) is -68.809 dB with lowgain high,
  the model's -86.408 dB. In high gain the two agree within 0.021 dB (-68.809 and -68.830).
- Cause: the model takes its transmit gain as the mode's own receive gain less that mode's
  iso_db (model/lna_model.sv), but tools/model_params.py filled the low-gain set's iso_db with
  iso's rx_tx_lg_db, high gain's receive gain over the transmit gain with lowgain high. The
  transmit gain hardly moves with the mode (the cascode is off in transmit: -68.809 dB both ways
  at tt), so the low-gain set's iso_db stood one gain step (about 17.6 dB) too high.
- Fix: iso adds one ac point, receive with lowgain high, and prints gain_rx_lg_db and
  lg_rx_tx_db (low-gain receive over transmit, both lowgain high) beside the figures it had; the
  fit takes lg_rx_tx_db and fails on a run without it or whose low gain is not below high gain.
  Measured in iso rather than made in the fit from rx_tx_lg_db less the step, so that both gains
  come from one run at one code (post.py iso's docstring). The model bench now also runs transmit
  at its best code in both modes (two ac points) and prints tx_err_db with tx_err_lowgain.
- Not regenerated here (model/params waits for `make char` on the final tree). The new iso on
  this tree (`signoff sim signoff/lna.toml iso --corner tt,ss_hot,ss_cold,ff_cold,ss_hot_cap_low
  --samples 0 -j 2`, extracted) gives lg_rx_tx_db 67.491 (tt), 64.403 (ss_hot), 68.355
  (ss_cold), 70.670 (ff_cold) and 63.400 dB (ss_hot_cap_low), where the committed low-gain sets
  hold 85.083, 82.208, 86.060, 87.805 and 81.469 dB (17.1 to 18.1 dB more). The model's
  Verilator top on a scratch copy of the tt pair with iso_db 67.491 (not committed) gives
  -68.816 dB in low-gain transmit at code 3: 0.007 dB from the transistors, so tx_err_db at tt
  would read 0.021 dB (high gain's).
