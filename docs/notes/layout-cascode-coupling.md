# layout: M1's finger metal put 43 fF between d1 and s

- Failed: lna_cascode drawn with full-length met1 on all 41 of M1's source and drain strips
  (40 fingers of 5 um): `signoff extract build/scratch/cascode.toml lna_cascode` (Magic, C
  only) gave d1 to s 42.8 fF, g to d1 8.8 fF, g to s 9.0 fF, g to vss 15.1 fF, where the
  schematic carries 2 fF on d1 and 10 fF each on g and s (lna_core's wire lines).
- Cause: 40 facing pairs of 5 um met1 strips 0.22 um apart, plus li1 and the contact columns;
  about 0.2 fF an um of finger a gap (the bank's switch shows the same figure).
- Fix: drains' met1 on the lower half of each finger only, under the d1 strap (li1 carries the
  upper half: about 3 ohm at d1, against the cascodes' 1/gm of about 80 ohm); the gate bars'
  met1 + met2 cut from 1.0 to 0.6 um. Now d1 to s 32.1 fF, g to d1 7.6 fF, g to s 9.2 fF, g to
  vss 14.0 fF. Sources keep full met1: source resistance adds to F-1 as R/50 ohm.
- Still open: these figures are not yet in any row's run (the core is not complete); g to vss
  includes the 110 kohm gate feed resistor's poly (not separated here).
