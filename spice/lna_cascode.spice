* lna_cascode -- inductively degenerated cascode LNA core: M1 nfet_01v8_lvt, a cascode to the tank
* and beside it a current-steering cascode to vdd on the same gate (vcas), which sends 11/25 of
* the signal current to vdd so that incident -> tank is +26.8 dB in the whole LNA (ac, tt,
* extracted: gain_tank_db), about +32 dB unsteered.
* Ports: g (M1 gate, after Lg), s (M1 source; Ls to vss outside), tank, vg (bias from M1's replica),
* vcas (the always-on groups' gate; lna_bias pulls it to vss in tx), ghg and glg (the switched
* groups' gates, at vcas or vss from lna_mode), vdd, vss.
* Gain modes by width at one gate level (design review Q1): 25 um of cascode is on in both modes,
* so M1's Vds, its current and the input match stay put; the tank's share is a width ratio:
* high gain (specification's mode) 14 of 25 um to the tank (XM2A + XM2B, with XM3A steering);
* low gain 2 of 25 um (XM2A alone, with XM3A + XM3B steering): 20 log(14/2) = 16.9 dB less.
* Budget lines: cascode 3.5 mA; F-1 of M1 + cascode 0.45, gate resistor 0.01; gain split +26 dB;
* input match Re(Zin) = wT_eff * Ls = 50 ohm with every capacitance at g (Ls 0.6 nH, Lg 11.3 nH).
* Drawn in layout/lna_cascode.py (M1 contacted at both ends): its wiring comes from the extraction.
* Junctions: nf fingers of width wf, drains on ceil(nf/2) strips, sources on floor(nf/2)+1 strips:
* ad = 0.29*wf*ceil(nf/2), as = 0.29*wf*(floor(nf/2)+1), pd/ps = 2*(wf+0.29) a strip.
.subckt lna_cascode g s tank vg vcas ghg glg vdd vss
XM1  d1 g s vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18 ; 40 x 5 um at 3.5 mA, gm 49 mS: 0.41 pF at g with Miller and switch -> input Q 1.75 with Lg 11.3 nH (320 um gave 0.7 pF, Q 1.25)
XM2A tank vcas d1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; tank cascode, always on: 2 of 25 um is the low-gain share (0.08, 16.9 dB under high gain's 0.56); one 2 um finger
XM2B tank ghg d1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; tank cascode, high gain only: with XM2A the 14 of 25 um (0.56 of the signal, -5.0 dB) set on the extracted core so that gain and P1dB share their margins; off in low gain, its drain junction stays on the tank in both modes (lg_shift)
XM3A vdd vcas d1 vss sky130_fd_pr__nfet_01v8_lvt w=11 l=0.15 nf=4 ad=1.595 as=2.3925 pd=12.16 ps=18.24 ; steering cascode, always on, same gate and Vds as XM2A: 0.44 to vdd in high gain; 25 um in all at Vgs 1.05 V keeps gm2+gm3 at 12 mS (partition noise, tt op run)
XM3B vdd glg d1 vss sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 ; steering cascode, low gain only: XM2B's width, so 25 um stays on in both modes at about 140 uA/um
XRG1 vg rg_1 vss sky130_fd_pr__res_high_po w=0.35 l=26.775 ; 4 strips of 26.775 um as drawn: the value of one 110 um strip -- 110 kohm (op run; >= 100 kohm, R3): its noise current sees |50 + j wLg|^2, F-1 about 0.005
XRG2 rg_1 rg_2 vss sky130_fd_pr__res_high_po w=0.35 l=26.775
XRG3 rg_2 rg_3 vss sky130_fd_pr__res_high_po w=0.35 l=26.775
XRG4 rg_3 g vss sky130_fd_pr__res_high_po w=0.35 l=26.775
XCV  vcas vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40 ; 3.2 pF bypass: 20 ohm at 2.44 GHz against the always-on groups' ~20 fF of gate
* the switched gates' RF bypasses (1 pF each) are lna_mode's, drawn beside its drivers
.ends lna_cascode
