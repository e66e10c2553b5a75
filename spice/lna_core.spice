* lna_core -- the drawn core: cascode, tank bank, s2d stage, bias, and the supply decoupling.
* Ports: g s tank outp outn tune2 tune1 tune0 tx lowgain iref vdd vss (the coils Lg, Ls and Ld and the
* TR switch sit outside it, in lna.spice). Serves the plan's "lna_core" line and design
* review R8: the tank's RF current returns through >= 50 pF of MIM at Ld's supply foot (vdd
* here), not through the bond wire, and an RC snubber damps the bond wire against it.
.subckt lna_core g s tank outp outn tune2 tune1 tune0 tx lowgain iref vdd vss
xbias iref tx vg vcas vcm vtail vtailc vsf vdd vss lna_bias
xmode lowgain tx vcas ghg glg vss lna_mode
xcas g s tank vg vcas ghg glg vdd vss lna_cascode
xbank tank tune2 tune1 tune0 vdd vss lna_bank
xs2d tank outp outn vcm vtail vtailc vsf vdd vss lna_s2d
* fixed tank capacitance, 0.62 pF (17.64 um square x 2 fF/um2): the blocks and their wiring put
* about 0.4 pF on the tank where Ld = 3.7 nH needs 1.05 pF for code 0 to peak at 2.55 GHz.
* Trimmed on the extracted core so that the range's two ends miss 2.44 GHz by about the same at
* the worst corners: code 0 at ss_hot 4.2 MHz below, code 7 at ss_hot_cap_low 4.4 MHz above (ac,
* extracted; docs/notes/tank-extracted-trim.md); re-trimmed from 17.71 um for the push-pull
* output stage's drawing (issue 18, design review D3: 10.0 MHz at ss_hot with 17.71 um). +10 fF here moves code 0 at ss_hot by about
* -10.8 MHz. Bottom plate (met3, second port) on the tank, top plate to vss.
* The tank is 81% (code 0) to 92% (code 7) MIM at tt; the plan's former 65% line is withdrawn
* (its "Tuning margins": a means to the tuning rows, which this fixed MIM meets):
* docs/notes/tank-tuning-margin.md and docs/notes/tank-mim-share.md
XCT vss tank sky130_fd_pr__cap_mim_m3_1 w=17.64 l=17.64
* decoupling at Ld's foot: 28 x 1.8 pF = 50.4 pF (R8 asks >= 50 pF); -j1.3 ohm at 2.44 GHz
* against Ld's +j57 ohm, so it moves the tank by about 1%
XCD vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=28
* snubber: 25 pF through 3.4 ohm; the 1 nH bond wire against 75 pF has Z0 = 3.7 ohm, so the
* resistor near Z0 damps the 0.6 GHz supply resonance to a Q of about 1
XCSN vdd snb sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=14
XRSN snb vss vss sky130_fd_pr__res_high_po w=5.73 l=0.52 m=30
* antenna diodes (design review C7; lowgain's alike): the logic inputs' met4 lines put 550-706 of sidewall ratio
* on minimum driver gates (Magic's antennacheck, kit limit 400); the kit's n+ / pwell diode at
* each pin gives the net diffusion (anode on vss, the substrate). 1.2 x 0.6 um: 0.7 fF and under
* 2 pA at 1.8 V reverse bias (ngspice, tt, the kit's combined library), on pins that are static
XDAT2 vss tune2 sky130_fd_pr__diode_pw2nd_05v5 area=0.72 perim=3.6
XDAT1 vss tune1 sky130_fd_pr__diode_pw2nd_05v5 area=0.72 perim=3.6
XDAT0 vss tune0 sky130_fd_pr__diode_pw2nd_05v5 area=0.72 perim=3.6
XDATX vss tx sky130_fd_pr__diode_pw2nd_05v5 area=0.72 perim=3.6
XDATL vss lowgain sky130_fd_pr__diode_pw2nd_05v5 area=0.72 perim=3.6
.ends lna_core
