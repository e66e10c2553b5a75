# lna_s2d: outputs unbalanced by the tail's admittance

- Failed: first cut (ideal bias, tt) gave outp/outn 3.9 dB and 23 deg apart at 2.44 GHz (limit 1 dB, 5 deg).
- Cause: the pair is driven on one gate only, so the tail node t carries half the input. Its
  admittance (about 0.25 mS + 66 fF at 2.44 GHz with a 80 um cascode; the cascode also sat near
  triode with 0.2 V of headroom) draws a common-mode current; the followers pass common mode at ~0 dB
  and the difference at -6 dB, so the output imbalance is about twice the drains'. An ideal tail
  current source in its place gave 0.02 dB and 0.4 deg (run here).
- Fix: tail on lvt devices with more headroom (vcm 1.58 V, Rs 95 ohm, t at 0.67 V), and a neutraliser
  from g1 to t (XCN 57 fF + XRN 600 ohm) that feeds t the current its admittance draws. tt now 0.12 dB,
  0.7 deg.
- Still open: the neutraliser is tuned at tt. ss_cold reads -0.30 dB / -5.7 deg, ss_hot -1.29 dB /
  -11 deg, where vcm is held ~0.13 V under the 1.62 V supply by its PMOS and XMTC has 16 mV of
  margin. A bias that keeps t's headroom at 1.62 V, or a tail with less capacitance, is the next step.
