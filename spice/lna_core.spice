* lna_core -- the drawn core: cascode, tank bank, s2d stage, bias, and the supply decoupling.
* Ports: g s tank outp outn tune2 tune1 tune0 tx iref vdd vss (the coils Lg, Ls and Ld and the
* TR switch sit outside it, in lna.spice). Serves the plan's "lna_core" line and design
* review R8: the tank's RF current returns through >= 50 pF of MIM at Ld's supply foot (vdd
* here), not through the bond wire, and an RC snubber damps the bond wire against it.
.subckt lna_core g s tank outp outn tune2 tune1 tune0 tx iref vdd vss
xbias iref tx vg vcas vcm vtail vtailc vsf vdd vss lna_bias
xcas g s tank vg vcas vdd vss lna_cascode
xbank tank tune2 tune1 tune0 vdd vss lna_bank
xs2d tank outp outn vcm vtail vtailc vsf vdd vss lna_s2d
* fixed tank capacitance, 0.75 pF (19.33 um square x 2 fF/um2): the blocks put only ~0.3 pF on
* the tank where Ld = 3.7 nH needs 1.05 pF for code 0 to peak at 2.556 GHz. Trimmed so that the
* range's two ends miss 2.44 GHz by about the same at the worst corners: code 0 at ss_hot
* 9.5 MHz below, code 7 at ss_hot_cap_low 10.6 MHz above (ac, schematic). It is the final trim
* on the extracted netlist: +10 fF here moves code 0 at ss_hot by -10.8 MHz and code 7 at
* ss_hot_cap_low by -8.7 MHz. Bottom plate (met3, second port) on the tank, top plate to vss.
* The tank is 81-92% MIM at tt against the plan's 65% (design review R1, open):
* docs/notes/tank-tuning-margin.md and docs/notes/tank-mim-share.md
XCT vss tank sky130_fd_pr__cap_mim_m3_1 w=19.18 l=19.18
* decoupling at Ld's foot: 28 x 1.8 pF = 50.4 pF (R8 asks >= 50 pF); -j1.3 ohm at 2.44 GHz
* against Ld's +j57 ohm, so it moves the tank by about 1%
XCD vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
* snubber: 25 pF through 3.4 ohm; the 1 nH bond wire against 75 pF has Z0 = 3.7 ohm, so the
* resistor near Z0 damps the 0.6 GHz supply resonance to a Q of about 1
XCSN vdd snb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14
XRSN snb vss vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=30
* wire: tank 40 fF
Cw_tank tank vss 40f
* wire: outp 20 fF, outn 20 fF
Cw_outp outp vss 20f
Cw_outn outn vss 20f
* wire: g 10 fF, s 10 fF (inter-block nets to the coils and the switch)
Cw_g g vss 10f
Cw_s s vss 10f
* wire: bias nets vg vcas vcm vtail vtailc vsf, 10 fF each
Cw_vg vg vss 10f
Cw_vcas vcas vss 10f
Cw_vcm vcm vss 10f
Cw_vtail vtail vss 10f
Cw_vtailc vtailc vss 10f
Cw_vsf vsf vss 10f
* wire: pins tune2 tune1 tune0 iref, 10 fF each (tx: in lna_trsw, which sits on the same net)
Cw_tune2 tune2 vss 10f
Cw_tune1 tune1 vss 10f
Cw_tune0 tune0 vss 10f
Cw_iref iref vss 10f
.ends lna_core
