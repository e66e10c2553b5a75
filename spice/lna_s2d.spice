* lna_s2d -- single-to-differential stage: MIM-coupled, resistively degenerated nfet_01v8_lvt pair,
* res_high_po loads, cascoded 3.5 mA tail, nfet_01v8 source followers (4.5 mA each) to the mixer.
* Ports: tank outp outn vcm vtail vtailc vsf vdd vss. outp is in phase with v(tank); outputs are
* DC-coupled at the followers' level (0.58 V at tt, 0.33 V at ss_cold; the mixer couples on its side).
* Budget: s2d -4 dB, followers -6 dB (about -10 dB tank to outp-outn); linear to +/-0.45 V at the
* tank; input noise <= ~4 nV/rtHz (s2d F-1 0.20); 3.5 mA + 2 x 4.5 mA; outp/outn within 1 dB, 5 deg.
.subckt lna_s2d tank outp outn vcm vtail vtailc vsf vdd vss
* MOS junctions: ad = 0.29*wf*ceil(nf/2), as = 0.29*wf*(floor(nf/2)+1), pd/ps = 2*(wf+0.29)*strips
* input coupling: equal MIMs and equal gate resistors from vcm (= vdd, through lna_bias's RC), so both gates ramp alike (R12)
XCC1 tank g1 sky130_fd_pr__cap_mim_m3_1 w=20 l=20     ; 0.8 pF, ~10x the gate-side C: ~0.6 dB coupling loss
XCC2 g2 vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20      ; equal to XCC1, to vdd: the tank rides on vdd through Ld, so a supply step kicks both gates alike (R12)
XRB11 vcm rb1_1 vss sky130_fd_pr__res_high_po w=0.35 l=9.515 ; 2 strips of 9.515 um as drawn: the value of one 20 um strip -- ~19.5 kohm: 16 ns with XCC1; its noise is shorted by XCC1
XRB12 rb1_1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=9.515
XRB21 vcm rb2_1 vss sky130_fd_pr__res_high_po w=0.35 l=9.515 ; 2 strips of 9.515 um as drawn: the value of one 20 um strip -- equal to XRB1 (equal RC, R12)
XRB22 rb2_1 g2 vss sky130_fd_pr__res_high_po w=0.35 l=9.515
* pair: 1.75 mA a side; Z = 1/gm + Rs ~ 37 + 95 ohm keeps +/-0.45 V well short of full steering
XM1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 ; tank side, gm ~27 mS
XM2 d2 g2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 ; grounded side
XRS1 s1 t vss sky130_fd_pr__res_high_po w=5.73 l=0.52  ; ~102 ohm degeneration (0.52 um: the least body Magic's rules draw), 0.18 V drop: every 0.1 V here is taken from the tail's headroom at 1.62 V
XRS2 s2 t vss sky130_fd_pr__res_high_po w=5.73 l=0.52  ; equal to XRS1
XRL1 vl d1 vss sky130_fd_pr__res_high_po w=5.73 l=0.75 ; ~115 ohm: RL/Z ~ 0.87 less the input and drain losses
XRL2 vl d2 vss sky130_fd_pr__res_high_po w=5.73 l=0.75 ; equal to XRL1
* the loads' own supply vl: the tank's RF current returns through lna_core's decap, so vdd carries
* ~2% of the tank's voltage (ac: vdd over tank 0.020, tt); through RL it reached both drains as a
* common mode the followers pass at 0 dB: -1.6 dB / -6 deg at tt (docs/notes/s2d-imbalance-in-lna.md)
XRF vdd vl vss sky130_fd_pr__res_high_po w=5.73 l=0.52 m=3 ; 34 ohm: 0.12 V at 3.5 mA; its noise is common mode
XCF vl vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=12      ; 21.8 pF: w R C = 11 at 2.44 GHz (8.5 with res and cap low)
* tail-node neutraliser: the tail's admittance at 2.44 GHz (0.4-0.7 mS + 55-80 fF over the corners)
* draws a common-mode current; this RC from g1 feeds t about the same current. Sized on the LNA's
* ac at all five corners (the worst of |imbalance|/1 dB and /5 deg least); mostly C, as a larger R
* moved ss_hot and ff_cold apart
XCN g1 xn sky130_fd_pr__cap_mim_m3_1 w=5 l=5          ; 53 fF
XRN xn t vss sky130_fd_pr__res_high_po w=1.41 l=0.8   ; 0.46 kohm
* tail: 3.5 mA, wide-swing cascode; t sits at 0.84 V at tt, 0.63 V at ss_hot, 0.58 V at ss_cold
XMTC t vtailc m vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 ; Vdsat ~0.17 V, small drain C at t
XMT m vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.3 nf=100 ad=43.5 as=44.37 pd=329 ps=335.6 ; Vdsat ~0.14 V at 3.5 mA; 3 um fingers, as its replica in lna_bias
* followers: 4.5 mA each; 1/(gm+gmb) ~ 28 ohm against the 30 ohm half load (-6 dB)
XMF1 vdd d2 outp vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 ; outp, in phase with tank
XMF2 vdd d1 outn vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9 ; outn
XMS1 outp vsf vss vss sky130_fd_pr__nfet_01v8_lvt w=363 l=0.3 nf=121 ad=53.07 as=53.07 pd=401.4 ps=401.4 ; 4.5 mA at vsf = vtail: XMT's 3 um fingers x 1.21, less 6% for their ~0.3 V more Vds (blk_lna_bias, tt)
XMS2 outn vsf vss vss sky130_fd_pr__nfet_01v8_lvt w=363 l=0.3 nf=121 ad=53.07 as=53.07 pd=401.4 ps=401.4 ; equal to XMS1
.ends lna_s2d
