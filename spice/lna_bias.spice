* lna_bias -- bias for lna_cascode and lna_s2d from a 50 uA reference flowing into iref.
* Ports: iref tx vg vcas vcm vtail vtailc vsf vdd vss. Self-biased low-voltage cascode mirrors (a
* resistor in the diode link sets the bottom device's Vds): v(iref) = Vgs + ~0.25 V (R13).
* Outputs are replicas: vg (one 5 um finger of M1, 200 um in 40), vcas (cascode Vgs + ~0.35 V; pulled
* to vss when tx is high), vcm/vtail/vtailc/vsf for lna_s2d. Plain mirrors: currents are flat in
* temperature (no gm-holding bias for R9 yet; the LNA loses 1.6 dB from tt to ss_hot without it,
* ac, schematic). Budget: <= 0.3 mA including the 50 uA reference.
* Pin wire loads (10 fF each) stand in lna_core.spice; inner nets carry 2 fF here.
.subckt lna_bias iref tx vg vcas vcm vtail vtailc vsf vdd vss
* MOS junctions: ad = 0.29*wf*ceil(nf/2), as = 0.29*wf*(floor(nf/2)+1), pd/ps = 2*(wf+0.29)*strips
* NMOS input: iref -> RIN -> nb (cascode drain); MN0 gate at nb, MN0C gate at iref
XRIN iref nb vss sky130_fd_pr__res_high_po w=0.35 l=4.06   ; ~5 kohm: 0.25 V across at 50 uA = MN0's Vds
XMN0C nb iref nm0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input cascode
XMN0 nm0 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 50 uA at Vgs ~0.75 V, L=1 for matching
XMN1C pa iref nm1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of MN0C
XMN1 nm1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 1:1, 50 uA into the PMOS master
* PMOS master: vdd -> MP0 -> MP0C -> pb -> RP -> pa; MP0 gate pb, MP0C gate pa
XMP0 pm0 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    ; 50 uA at Vsg ~0.62 V, Vdsat ~0.2 V (the 01v8 pfet needed 1.1 V)
XMP0C pb pa pm0 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; master cascode
XRP pb pa vss sky130_fd_pr__res_high_po w=0.35 l=4.06      ; ~5 kohm: MP0's Vsd ~0.25 V
* vg: M1 replica, one 5 um finger at 80.7 uA, drain held by a cascode replica on vcas
XMPG vg1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32.28 l=0.5 nf=4 ad=4.681 as=7.021 pd=33.16 ps=49.74 ; 80.7 uA = 50 x 32.28/20
XMPGC vg pa vg1 vdd sky130_fd_pr__pfet_01v8_lvt w=32.28 l=0.5 nf=4 ad=4.681 as=7.021 pd=33.16 ps=49.74 ; cascode
XMRC vg vcas vr vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; holds the replica's drain at M1's (0.36 V, tt): width set by run against lna_cascode's 25 um
XMR1 vr vg vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; one 5 um finger of M1 (200 um / 40); alone it carries 7.8% less than inside M1 (run here), so 87.5 uA x 0.922
* vcas: a cascode-like diode plus ~0.35 V across XRC, so M1's Vds sits near 0.36 V
XMPC vcas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; 20 uA, no cascode: vcas sits 1.3-1.45 V, above a cascoded source's reach at 1.62 V
XMCD vcas vcas vcs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrowest lvt: near lna_cascode's 140 uA/um cascodes (Vgs ~1 V)
XRC vcs vss vss sky130_fd_pr__res_high_po w=0.35 l=17     ; ~17.8 kohm: M1's Vds 0.36 V at tt (Vdsat ~0.12 V)
XMTX vcas tx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tx: vcas to vss; XMPC limits it to 20 uA
* vtail, vtailc: 1/100 replicas of XMT and XMTC, self-biased wide-swing pair
XMPT vt1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16  ; 35 uA = 3.5 mA / 100
XMPTC vtailc pa vt1 vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=0.5 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; cascode
XRT vtailc vtail vss sky130_fd_pr__res_high_po w=0.35 l=10.7 ; ~11.6 kohm: 0.4 V, puts XMT's Vds near 0.25 V
XMTCR vtail vtailc mr vss sky130_fd_pr__nfet_01v8_lvt w=0.93 l=0.15 nf=1 ad=0.2697 as=0.2697 pd=2.44 ps=2.44 ; XMTC x 35 uA/3.5 mA x 1.16
XMTR mr vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.3 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 ; XMT / 100 x 1.16: a single 3 um finger ran XMT 16% high (run here)
XRSF vtail vsf vss sky130_fd_pr__res_high_po w=0.35 l=4.06 ; ~5 kohm: isolates the sinks' gates from the tail's; 21 kohm with the sinks' ~2 pF gates settled in 70 ns (run here)
* vcm: replica of one pair half (1.75 mA / 87.5 = 20 uA) over a resistor = Rs replica + tail headroom
XMPM vcm pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; 20 uA, no cascode: vcm sits ~0.2 V below vdd
XMCM vcm vcm vcr vss sky130_fd_pr__nfet_01v8_lvt w=1.37 l=0.15 nf=1 ad=0.3973 as=0.3973 pd=3.32 ps=3.32 ; XM1 (120 um) / 87.5
XRCM vcr vss vss sky130_fd_pr__res_high_po w=0.35 l=40     ; ~41 kohm: 0.82 V = Rs drop (0.17 V) + tail node t (0.67 V at tt)
* bypass: every output to vss
XCG vg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4       ; 1 pF: vg carries no DC, only M1's gate noise path
XCC vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4     ; 1 pF: cascode gates' RF ground
XCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8      ; 0.5 pF: with XRCM (41 kohm) tau ~20 ns; 2 pF left vcm 15 mV low at 400 ns (run here)
XCT vtail vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4    ; 1 pF
XCTC vtailc vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4  ; 1 pF: XMTC gate's RF ground
XCS vsf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4      ; 1 pF
* wire: nb 2 fF
Cw_nb nb vss 2f
* wire: nm0 2 fF
Cw_nm0 nm0 vss 2f
* wire: nm1 2 fF
Cw_nm1 nm1 vss 2f
* wire: pa 2 fF
Cw_pa pa vss 2f
* wire: pb 2 fF
Cw_pb pb vss 2f
* wire: pm0 2 fF
Cw_pm0 pm0 vss 2f
* wire: vg1 2 fF
Cw_vg1 vg1 vss 2f
* wire: vr 2 fF
Cw_vr vr vss 2f
* wire: vcs 2 fF
Cw_vcs vcs vss 2f
* wire: vt1 2 fF
Cw_vt1 vt1 vss 2f
* wire: mr 2 fF
Cw_mr mr vss 2f
* wire: vcr 2 fF
Cw_vcr vcr vss 2f
.ends lna_bias
