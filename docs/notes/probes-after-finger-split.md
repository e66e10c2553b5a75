# Probes and noise groups that named devices the finger split had removed (design review D4)

- Failed: after the low-gain mode split the cascode's XM2 and XM3 into finger groups (XM2A,
  XM2B, XM3A, XM3B in spice/lna_cascode.spice) and added lna_mode, three schematic benches
  outside CI stopped. On this tree before the fix (`signoff sim signoff/lna.toml margins
  noiseshare --schematic --corner tt --samples 0`, and `signoff sim benches/blocks/blocks.toml
  blk_lna_input --corner tt --samples 0`): margins and blk_lna_input voided with "no such device
  or model name m.xlna.xcore.xcas.xm2.msky130_fd_pr__nfet_01v8_lvt" (m.xc.xm2 in the block
  bench), and noiseshare failed its own check, "18% of F-1 in no group". The README's main job
  (`make`, its schematic part) stops there; CI runs `make check` only, so nothing saw it.
- Cause: benches/margins.sp, benches/blocks/lna_input.sp and post.py's NOISE_GROUPS name devices
  by their schematic paths, typed in when XM2 and XM3 were single devices, and no test read them
  against the schematic. The same run showed three resistors that lna.spice gained with the
  drawn switch (Rantl, Rlgl, Rgsw: 0.0023 of F-1 in all) and lna_mode's ten devices in no group.
- Fix: margins' tank current is XM2A + XM2B (1.954 of M1's 3.491 mA, 56%, schematic, tt);
  lna_input's cascode current the same and its cascode noise XM2A, XM2B, XM3A and XM3B; in
  NOISE_GROUPS all four groups join M1 (their channel noise reaches the tank alike, as partition
  noise of M1's current: input-steering-noise.md; XM3 had stood in "tank" since the first cut, so
  share_tank before this fix held the steering cascode's noise), lna_mode joins "bias" (it sets
  the switched gates from vcas), Rantl and Rlgl join "lines", Rgsw "sw". txsig's stress pairs gain
  the switched groups' own gates (m2b_gd, tank - ghg; m3b_gd, vdd - glg). The guard:
  tests/test_probes.py (tools/probe_paths.py, in tests/run.py and so in CI) resolves every
  device probe, noise generator and net path of benches/*.sp and benches/blocks/*.sp, and every
  NOISE_GROUPS prefix, against the schematic as it stands, and fails on a MOS or resistor of the
  LNA in no group; run on the tree before the fix it names margins.sp:18, lna_input.sp:44 and
  :83, the two dead prefixes and the 17 loose devices. Its device list of benches/noise.sp matches ngspice's own noise
  generators of that run one for one (245 of them; the two fixture resistors it lists besides are
  noisy=0).
- After (`signoff sim signoff/lna.toml txsig margins noiseshare --schematic --corner tt --samples
  0 --out build/signoff/rep-tt`, schematic, tt): margins id_tank_ma 1.954 mA; noiseshare NF 2.483
  dB, F-1 0.771, share_m1 0.307, share_tank 0.051, share_s2d 0.136, share_lg 0.120, share_lines
  0.069, share_sf 0.069, share_other 0 (the antenna diodes, about 1e-17); txsig vdev_max_v
  1.794 V at m3b_gd (the on-chip supply across XM3B's gate). The four block benches ran at tt
  (`--out build/signoff/rep-blk`): blk_lna_input NF 1.60 dB, M1 + cascodes 0.269 of its F-1 0.446.
