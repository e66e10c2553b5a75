* lna_bank -- 3-bit binary switched MIM bank on the LNA load tank (bit k = 2^k unit cells).
* Ports: tank tune2 tune1 tune0 vdd vss. Tune pin high = bit on = its MIMs grounded by the switch.
* Serves: tank (drawn: 217-456 fF with its straps), tuning (about 34 fF a step: peaks 2.314-2.550
* GHz, top step 39.4 MHz, the widest span under 40 MHz, a code within 5 MHz of 2.44 GHz at every
* corner), bank (Q 92 least at tt), current (no DC). Figures at tt unless named, extracted core:
* `signoff sim signoff/lna.toml ac --corner C`; docs/notes/tank-extracted-trim.md.
.subckt lna_bank tank tune2 tune1 tune0 vdd vss
* Unit: one MIM w = l = 5.34 um (the model adds 0.15 um: 5.49 x 5.49 um x 2 fF/um2 = 60 fF; 5.28 um
* on the schematic's estimates, grown on the extracted core to keep the top step), 86 um
* of nfet_01v8 switch (40 fingers of 2.15 um, L = 0.15) and one hold resistor.
* Each MIM has its bottom plate (met3, the second port) on the tank: its ~1.3 fF to substrate (the
* kit's extraction rules: met3 12.4 aF/um2, 41 aF/um) then adds to the tank, not to the switch
* drain, where it would cut the on/off ratio and so the span.
* MOS junctions, nf even, drain on the nf/2 inner strips: ad = 0.29*wf*nf/2, pd = nf*(wf+0.29),
* as = 0.29*wf*(nf/2+1), ps = (nf+2)*(wf+0.29); nf = 1: ad = as = 0.29*w, pd = ps = 2*(w+0.29).

* bit 0: one unit. Off: drain at vdd via the hold R (junctions reverse-biased), gate at vss
XC0a d0 tank sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34   ; unit MIM, 60 fF: a code step of about 34 fF on the extracted core (35 fF on the schematic); top plate on the drain
XM0 d0 g0 vss vss sky130_fd_pr__nfet_01v8 w=86 l=0.15 nf=40 ad=12.47 as=13.09 pd=97.6 ps=102.5 ; unit switch: 0.46 fF/um off at Vd 1.8 V -> 39.8 fF at d0 in all (cd_b0_ff), on/off 2.48; Ron ~9 ohm (770 ohm um / 86 um) -> Q_on 122 (qbank_c7); Ron x Coff 0.36 ps
XR0a1 d0 r0a_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.275 ; 4 strips of 49.275 um as drawn: the value of one 200 um strip -- unit hold, ~200 kohm (>= 20k): Q of R || 40 fF ~120, one a unit so its 3.5 fF scales with the bit
XR0a2 r0a_1 r0a_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR0a3 r0a_2 r0a_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR0a4 r0a_3 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XRG0a1 b0 rg0a_1 vss sky130_fd_pr__res_high_po w=0.35 l=24.275 ; 4 strips of 24.275 um as drawn: the value of one 100 um strip -- gate feed ~100 kohm: the gate floats at RF (a driver's ~1 kohm at the gate cut code-0 Q to 19)
XRG0a2 rg0a_1 rg0a_2 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
XRG0a3 rg0a_2 rg0a_3 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
XRG0a4 rg0a_3 g0 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
XP0a bb0 tune0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverted bit: drives only hold Rs and a gate, no DC, minimum size
XN0a bb0 tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
XP0b b0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit: drives the gate feed R only, minimum size
XN0b b0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size

* bit 1: two units, switch 2 x 86 um, two unit hold resistors
XC1a d1 tank sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34   ; unit MIM
XC1b d1 tank sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34   ; unit MIM
XM1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=172 l=0.15 nf=80 ad=24.94 as=25.56 pd=195.2 ps=200.1 ; 2 unit switches
XR1a1 d1 r1a_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.275 ; 4 strips of 49.275 um as drawn: the value of one 200 um strip -- unit hold
XR1a2 r1a_1 r1a_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR1a3 r1a_2 r1a_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR1a4 r1a_3 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR1b1 d1 r1b_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.275 ; 4 strips of 49.275 um as drawn: the value of one 200 um strip -- unit hold
XR1b2 r1b_1 r1b_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR1b3 r1b_2 r1b_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR1b4 r1b_3 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XRG1a1 b1 rg1a_1 vss sky130_fd_pr__res_high_po w=0.35 l=24.275 ; 4 strips of 24.275 um as drawn: the value of one 100 um strip -- gate feed ~100 kohm
XRG1a2 rg1a_1 rg1a_2 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
XRG1a3 rg1a_2 rg1a_3 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
XRG1a4 rg1a_3 g1 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
XP1a bb1 tune1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverted bit, minimum size
XN1a bb1 tune1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
XP1b b1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit, minimum size
XN1b b1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size

* bit 2: four units, switch 4 x 86 um, four unit hold resistors
XC2a d2 tank sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34   ; unit MIM
XC2b d2 tank sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34   ; unit MIM
XC2c d2 tank sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34   ; unit MIM
XC2d d2 tank sky130_fd_pr__cap_mim_m3_1 w=5.34 l=5.34   ; unit MIM
XM2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=344 l=0.15 nf=160 ad=49.88 as=50.5 pd=390.4 ps=395.3 ; 4 unit switches
XR2a1 d2 r2a_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.275 ; 4 strips of 49.275 um as drawn: the value of one 200 um strip -- unit hold
XR2a2 r2a_1 r2a_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2a3 r2a_2 r2a_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2a4 r2a_3 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2b1 d2 r2b_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.275 ; 4 strips of 49.275 um as drawn: the value of one 200 um strip -- unit hold
XR2b2 r2b_1 r2b_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2b3 r2b_2 r2b_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2b4 r2b_3 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2c1 d2 r2c_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.275 ; 4 strips of 49.275 um as drawn: the value of one 200 um strip -- unit hold
XR2c2 r2c_1 r2c_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2c3 r2c_2 r2c_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2c4 r2c_3 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2d1 d2 r2d_1 vss sky130_fd_pr__res_high_po w=0.35 l=49.275 ; 4 strips of 49.275 um as drawn: the value of one 200 um strip -- unit hold
XR2d2 r2d_1 r2d_2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2d3 r2d_2 r2d_3 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XR2d4 r2d_3 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=49.275
XRG2a1 b2 rg2a_1 vss sky130_fd_pr__res_high_po w=0.35 l=24.275 ; 4 strips of 24.275 um as drawn: the value of one 100 um strip -- gate feed ~100 kohm
XRG2a2 rg2a_1 rg2a_2 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
XRG2a3 rg2a_2 rg2a_3 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
XRG2a4 rg2a_3 g2 vss sky130_fd_pr__res_high_po w=0.35 l=24.275
XP2a bb2 tune2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverted bit, minimum size
XN2a bb2 tune2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
XP2b b2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit, minimum size
XN2b b2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
.ends lna_bank
