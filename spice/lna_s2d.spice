* lna_s2d -- single-to-differential stage: MIM-coupled, resistively degenerated nfet_01v8_lvt pair,
* res_high_po loads, cascoded 3.5 mA tail, push-pull nfet_01v8 source followers (1.56 mA each, their
* sinks driven in antiphase through MIMs) to the mixer.
* Ports: tank outp outn vcm vtail vtailc vsf vdd vss. outp is in phase with v(tank); outputs are
* DC-coupled at the followers' level (0.66 V at tt, 0.41 V at ss_cold; the mixer couples on its side).
* Budget: about -10 dB tank to outp-outn; linear to +/-0.45 V at the tank, the output stage's own
* 1 dB point >= 2 dB beyond the pair's; input noise <= ~4 nV/rtHz (s2d F-1 0.20); 3.5 mA + 2 x 1.56 mA
* (the LNA <= 10.5 mA at tt); outp/outn within 1 dB, 5 deg.
.subckt lna_s2d tank outp outn vcm vtail vtailc vsf vdd vss
* MOS junctions: 0.29*wf per S/D strip, pd/ps = 2*(wf+0.29) per strip, strips counted as drawn
* input coupling: equal MIMs and equal gate resistors from vcm (= vdd, through lna_bias's RC), so both gates ramp alike (R12)
XCC1 tank g1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20     ; 0.8 pF, ~10x the gate-side C: ~0.6 dB coupling loss
XCC2 g2 vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20      ; equal to XCC1, to vdd: the tank rides on vdd through Ld, so a supply step kicks both gates alike (R12)
XRB11 vcm rb1_1 vss sky130_fd_pr__res_high_po w=0.35 l=9.515 ; 2 strips of 9.515 um as drawn: the value of one 20 um strip -- ~19.5 kohm: 16 ns with XCC1; its noise is shorted by XCC1
XRB12 rb1_1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=9.515
XRB21 vcm rb2_1 vss sky130_fd_pr__res_high_po w=0.35 l=9.515 ; 2 strips of 9.515 um as drawn: the value of one 20 um strip -- equal to XRB1 (equal RC, R12)
XRB22 rb2_1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=9.515
* pair: 1.75 mA a side, 2-finger units in ABBA, each run of units an island with its drains at both
* ends: an island's end strips (7 of XM1's, 6 of XM2's) add to d1/d2, which swing alike, and not to
* s1, which carries 0.65 of the tank (docs/notes/s2d-pair-source-area.md)
XM1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=27.55 as=17.4 pd=201 ps=127 ; tank side, gm ~27 mS; 19 drain strips (12 + 7 island ends), 12 source strips
XM2 d2 g2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=26.1 as=17.4 pd=190.4 ps=127 ; grounded side; 18 drain strips (12 + 6 island ends), 12 source strips
* degeneration: Z = 1/gm + Rs ~ 37 + 61 ohm keeps +/-0.45 V short of full steering; its 0.11 V drop
* (0.18 V with the former 102 ohm) is taken from the tail's headroom at 1.62 V, and the 0.07 V given
* back keeps the tail cascode out of triode at the slow corners, where its drain capacitance at t
* had risen from 53 to 87 fF and set the outputs' phase spread (docs/notes/s2d-balance-extracted.md)
XRS1A s1 t vss sky130_fd_pr__res_high_po w=5.73 l=0.88 ; XRS1 = XRS1A || XRS1B: 2 x 122.6 ohm (kit, tt; one strip's heads are 73 ohm, so two in parallel)
XRS1B s1 t vss sky130_fd_pr__res_high_po w=5.73 l=0.88
XRS2A s2 t vss sky130_fd_pr__res_high_po w=5.73 l=0.88 ; XRS2 equal to XRS1
XRS2B s2 t vss sky130_fd_pr__res_high_po w=5.73 l=0.88
* loads: RL/Z as with 115 ohm over 37 + 102 ohm, so the stage's gain is held (-10.2 dB tank to output
* at tt, ac extracted)
XRL1A vl d1 vss sky130_fd_pr__res_high_po w=5.73 l=1.585 ; XRL1 = XRL1A || XRL1B: 2 x 162.5 ohm = 81.3 ohm (kit, tt)
XRL1B vl d1 vss sky130_fd_pr__res_high_po w=5.73 l=1.585
XRL2A vl d2 vss sky130_fd_pr__res_high_po w=5.73 l=1.65 ; XRL2 = 83.1 ohm, 2.3% over XRL1: d2 (outp's side) is driven only through t, and with equal loads |outp| sat about 0.25 dB under |outn| at every corner (ac, extracted)
XRL2B vl d2 vss sky130_fd_pr__res_high_po w=5.73 l=1.65
* the loads' own supply vl: the tank's RF current returns through lna_core's decap, so vdd carries
* ~2% of the tank's voltage (ac: vdd over tank 0.020, tt); through RL it reached both drains as a
* common mode the followers pass at 0 dB: -1.6 dB / -6 deg at tt (docs/notes/s2d-imbalance-in-lna.md)
XRF vdd vl vss sky130_fd_pr__res_high_po w=5.73 l=0.52 m=3 ; 34 ohm: 0.12 V at 3.5 mA; its noise is common mode
XCF vl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12      ; 21.8 pF: w R C = 11 at 2.44 GHz (8.5 with res and cap low)
* tail-node neutraliser: the tail's admittance at t at 2.44 GHz (53-67 fF and 0.12-0.21 mS over the
* corners, XMTC over XMT at each corner's extracted operating point) draws a common-mode current;
* this RC from g1 feeds t about the same current. Sized on the LNA's ac, extracted, at all five
* corners (the worst of |imbalance|/1 dB and /5 deg least; swept on copies of the extracted netlist:
* 5 um and 0.8 um give 2.7 deg at ss_hot, 4.7-5.1 um and 0.52-0.8 um stay within 3.3 deg, 1.2 um gives
* 3.5-4 deg); mostly C, as a larger R moves ss_hot and ff_cold apart
XCN g1 xn sky130_fd_pr__cap_mim_m3_1 w=5 l=5          ; 53 fF
XRN xn t vss sky130_fd_pr__res_high_po w=1.41 l=0.8   ; 0.46 kohm
* tail: 3.5 mA, wide-swing cascode; t sits at 0.90 V at tt, 0.69 V at ss_hot, 0.65 V at ss_cold
XMTC t vtailc m vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48 ; Vdsat ~0.17 V, small drain C at t; 8 um fingers so that its top clears the degeneration strips; Vds - Vdsat 0.13 V at ss_hot, 0.17 V at ss_cold
XMT m vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.3 nf=100 ad=43.5 as=44.37 pd=329 ps=335.6 ; Vdsat ~0.14 V at 3.5 mA; 3 um fingers, as its replica in lna_bias
* output stage: push-pull source followers (design review D1; docs/notes/s2d-output-stage-choice.md).
* Each follower's sink is driven in antiphase from the other side's follower gate through a MIM,
* so that it pulls harder as its follower's load current reverses: the follower and its sink
* share the load's current, and neither needs a class-A bias above the peak signal current
* (about 2.2 mA peak into 30 ohm at the P1dB, about 1.1 mA of it a device). The DC current is the sink's, a
* mirror of the tail's finger (vsf); the follower carries the same.
XMF1 vdd d2 outp vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=18.85 as=11.6 pd=137.54 ps=84.64 ; outp, in phase with tank; 1.56 mA, 16 x 5 um: gm ~19 mS, half the former width at a third of its current; 13 drain strips (8 + 5 island ends), 8 source strips
XMF2 vdd d1 outn vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=17.4 as=11.6 pd=126.96 ps=84.64 ; outn; equal to XMF1; 12 drain strips (8 + 4 island ends), 8 source strips
XMS1 outp sg1 vss vss sky130_fd_pr__nfet_01v8_lvt w=123 l=0.3 nf=41 ad=18.27 as=26.97 pd=138.18 ps=203.98 ; 1.56 mA at tt (1.44-1.66 mA over the five corners): 41 of XMT's 3 um fingers at 38 uA a finger (1/2.5 of the tail); Vds - Vdsat >= 0.27 V (ss_hot); 21 drain strips, 31 source strips (islands end on vss)
XMS2 outn sg2 vss vss sky130_fd_pr__nfet_01v8_lvt w=123 l=0.3 nf=41 ad=18.27 as=26.97 pd=138.18 ps=203.98 ; equal to XMS1, strip for strip
* the sinks' drive: 1 pF from the other side's drain (d1 in antiphase with d2, XMF1's gate) against
* the sink's ~0.25 pF of gate; with 1.8 pF the stage gains 0.3 dB more and loads the drains more,
* with 0.5 pF 0.55 dB less (blk_lna_s2d, tt, schematic)
XCX1 d1 sg1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1.0 pF: outp's sink from d1
XCX2 d2 sg2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1.0 pF: outn's sink from d2
* the sinks' DC from vsf: 19.5 kohm with 1 pF, a 8 MHz corner; the resistor's noise is shorted by XCX to the drain
XRX1 vsf sg1 vss sky130_fd_pr__res_high_po w=0.35 l=20 ; ~19.5 kohm
XRX2 vsf sg2 vss sky130_fd_pr__res_high_po w=0.35 l=20 ; equal to XRX1
.ends lna_s2d
