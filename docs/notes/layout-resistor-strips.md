# lna_core: resistors drawn as strips read high on the extracted core, and moved the tail's bias

- Failed: on the first extracted core, vtailc sat 88 mV above the schematic's at tt (1.264 V
  against 1.176 V; a scratch probe deck at tt and ss_hot, extracted against `--schematic`), so the
  s2d tail cascode lost its 0.05 V over Vdsat at ss_hot and the outputs went -1.6 dB / -15.3 deg
  apart there (ac, ss_hot, extracted).
- Cause: the layout draws each res_high_po longer than a few um as 2 or 4 strips in series, and
  every strip has its own two heads: R = 0.963 kohm + 0.995 kohm/um x l for a 0.35 um strip at
  tt (plain ngspice with the kit), so XRT's 4 strips of 3.2 um read 16.6 kohm where the schematic's
  one 12.8 um strip reads 13.7 kohm. LVS merges series strips and compares their summed length,
  so drawing shorter strips alone fails LVS.
- Fix: each chain is drawn to its value (layout/lna_core.py, res_chain: every strip is shortened by
  the extra heads' worth, 0.968 um of body a head pair; 0.987 um at res low, 0.960 at res high) and
  the schematics list the strips as drawn (XRT1..XRT4 of 2.475 um, the value of one 12.8 um strip).
  Schematic and extraction now hold the same devices: vtailc 1.1760 V in both at tt, and the tail
  node, the tail's drain and the outputs agree to 0.1 mV (same probe). DRC, LVS and pex pass
  (`signoff run signoff/lna_core.toml --only drc,lvs,pex`).
