# lna_cascode: main missed at ss_hot with 36% of the signal steered to the tank

- Failed: the first whole-LNA sign-off run gave tran.gain_db 11.79 dB at ss_hot (limit 12 dB),
  13.72 dB at tt; the ac gain was 13.8 dB at tt against the plan's 16 dB (schematic).
- Cause: the tank in the LNA is lower in Q than the block bench's ideal stand-in (bank, s2d
  input and the fixed MIM all load it), so +26 dB to the tank in the block bench was about
  +23.5 dB in the LNA, and the s2d then left 13.8 dB.
- Fix: the steering split moves from 9:16 um to 12:13 um (48% of M1's signal to the tank), with
  the cascodes' total width, and so M1's Miller load and the input match, unchanged. Now
  incident -> tank is +26.0 dB, the LNA 16.3 dB at tt and 14.2 dB (tran) at ss_hot; NF fell
  from 3.49 to 2.64 dB at tt, as the s2d's noise is referred through more gain; P1dB moved
  from -20.2 to -21.4 dBm (all from signoff run, schematic).
