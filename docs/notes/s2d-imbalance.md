# lna_s2d: outputs unbalanced by the tail's admittance

- Failed: first cut (ideal bias, tt) gave outp/outn 3.9 dB and 23 deg apart at 2.44 GHz (limit 1 dB, 5 deg).
- Cause: the pair is driven on one gate only, so the tail node t carries half the input. Its
  admittance (0.4-0.7 mS + 55-80 fF at 2.44 GHz over the corners, scratch ac of the tail alone)
  draws a common-mode current; the followers pass common mode at ~0 dB and the difference at
  -6 dB, so the output imbalance is about twice the drains'. An ideal tail current source in its
  place gave 0.02 dB and 0.4 deg (ideal-source block bench, tt).
- Fix then: tail on lvt devices with more headroom and a neutraliser from g1 to t that feeds t the
  current its admittance draws; tt 0.12 dB, 0.7 deg in that bench.
- What the first block bench hid: its tank was an ideal source, so vdd carried no ripple; in the
  LNA the supply's ripple was the larger cause and the neutraliser was tuned on the wrong bench.
  The block bench (blk_lna_s2d) now drives the tank through Ld as the LNA does; the fix for both
  causes is in s2d-imbalance-in-lna.md.
