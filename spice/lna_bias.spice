* lna_bias -- bias for lna_cascode and lna_s2d from a 50 uA reference flowing into iref.
* Ports: iref tx vg vcas vcm vtail vtailc vsf vdd vss. Self-biased low-voltage cascode mirrors (a
* resistor in the diode link sets the bottom device's Vds): v(iref) = Vgs + ~0.25 V (R13).
* Outputs are replicas: vg (one 5 um finger of M1, 200 um in 40), vcas (cascode Vgs + ~0.35 V; pulled
* to vss when tx is high), vtail/vtailc/vsf (one 3 um finger of the s2d tail, 300 um in 100), and vcm
* (vdd through an RC) for lna_s2d. Ratios set in signoff's own runs (kit settings, ngbehavior=hsa).
* Plain mirrors: currents are flat in temperature (no gm-holding bias for R9 yet). Budget: <= 0.3 mA
* including the 50 uA reference.
* Drawn in layout/lna_bias.py: its wiring comes from the extraction.
.subckt lna_bias iref tx vg vcas vcm vtail vtailc vsf vdd vss
* MOS junctions: ad = 0.29*wf*ceil(nf/2), as = 0.29*wf*(floor(nf/2)+1), pd/ps = 2*(wf+0.29)*strips
* NMOS input: iref -> RIN -> nb (cascode drain); MN0 gate at nb, MN0C gate at iref
XRIN1 iref rin_1 vss sky130_fd_pr__res_high_po w=0.35 l=1.545 ; 2 strips of 1.545 um as drawn: the value of one 4.06 um strip -- ~5 kohm: 0.25 V across at 50 uA = MN0's Vds
XRIN2 rin_1 nb vss sky130_fd_pr__res_high_po w=0.35 l=1.545
XMN0C nb iref nm0 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; input cascode
XMN0 nm0 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 50 uA at Vgs ~0.75 V, L=1 for matching
XMN1C pa iref nm1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of MN0C
XMN1 nm1 nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 1:1, 50 uA into the PMOS master
* PMOS master: vdd -> MP0 -> MP0C -> pb -> RP -> pa; MP0 gate pb, MP0C gate pa
XMP0 pm0 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74    ; 50 uA at Vsg ~0.62 V, Vdsat ~0.2 V (the 01v8 pfet needed 1.1 V)
XMP0C pb pa pm0 vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; master cascode
XRP1 pb rp_1 vss sky130_fd_pr__res_high_po w=0.35 l=1.545 ; 2 strips of 1.545 um as drawn: the value of one 4.06 um strip -- ~5 kohm: MP0's Vsd ~0.25 V
XRP2 rp_1 pa vss sky130_fd_pr__res_high_po w=0.35 l=1.545
* vg: M1 replica, one 5 um finger at 89.2 uA, drain held by a cascode replica on vcas
XMPG vg1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=35.66 l=0.5 nf=4 ad=5.171 as=7.756 pd=36.82 ps=55.23 ; 89.2 uA = 50 x 35.66/20: 3.5 mA / 40 x 1.02, M1 3.50 mA (blk_lna_bias, tt, schematic)
XMPGC vg pa vg1 vdd sky130_fd_pr__pfet_01v8_lvt w=35.66 l=0.5 nf=4 ad=5.171 as=7.756 pd=36.82 ps=55.23 ; cascode
XMRC vg vcas vr vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; holds the replica's drain at M1's (0.36 V, tt): width set by run against lna_cascode's 25 um
XMR1 vr vg vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58   ; one 5 um finger of M1 (200 um / 40); at 0.01-0.04 V more Vds than M1's it carries 2% more than M1's fingers
* vcas: a cascode-like diode plus ~0.35 V across XRC, so M1's Vds sits near 0.36 V
XMPC vcas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16   ; 20 uA, no cascode: vcas sits 1.3-1.45 V, above a cascoded source's reach at 1.62 V
XMCD vcas vcas vcs vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; narrowest lvt: near lna_cascode's 140 uA/um cascodes (Vgs ~1 V)
XRC1 vcs rc_1 vss sky130_fd_pr__res_high_po w=0.35 l=3.525 ; 4 strips of 3.525 um as drawn: the value of one 17 um strip -- ~17.8 kohm: M1's Vds 0.36 V at tt (Vdsat ~0.12 V)
XRC2 rc_1 rc_2 vss sky130_fd_pr__res_high_po w=0.35 l=3.525
XRC3 rc_2 rc_3 vss sky130_fd_pr__res_high_po w=0.35 l=3.525
XRC4 rc_3 vss vss sky130_fd_pr__res_high_po w=0.35 l=3.525
XMTX vcas tx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; tx: vcas to vss; XMPC limits it to 20 uA
* vtail, vtailc: 1/100 replicas of XMT and XMTC (one finger of each), self-biased wide-swing pair
XMPT vt1 pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=13.8 l=0.5 nf=2 ad=2.001 as=4.002 pd=14.38 ps=28.76  ; 34.5 uA: XMT's 100 fingers carry 101x it, 3.50 mA (blk_lna_bias, tt)
XMPTC vtailc pa vt1 vdd sky130_fd_pr__pfet_01v8_lvt w=13.8 l=0.5 nf=2 ad=2.001 as=4.002 pd=14.38 ps=28.76 ; cascode
XRT1 vtailc rt_1 vss sky130_fd_pr__res_high_po w=0.35 l=2.475 ; 4 strips of 2.475 um as drawn: the value of one 12.8 um strip -- ~13.5 kohm: 0.47 V; splits t's headroom at 1.62 V so that XMT and XMTC keep >= 0.06 V over Vdsat at ss_hot and ss_hot_cap_low (res +/-14% moves the split)
XRT2 rt_1 rt_2 vss sky130_fd_pr__res_high_po w=0.35 l=2.475
XRT3 rt_2 rt_3 vss sky130_fd_pr__res_high_po w=0.35 l=2.475
XRT4 rt_3 vtail vss sky130_fd_pr__res_high_po w=0.35 l=2.475
XMTCR vtail vtailc mr vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; XMTC / 100: holds XMTR's Vds at XMT's
XMTR mr vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; one finger of XMT (3 um, 100 of them): same finger, same bin, so the ratio holds over corners
XRSF1 vtail rsf_1 vss sky130_fd_pr__res_high_po w=0.35 l=1.545 ; 2 strips of 1.545 um as drawn: the value of one 4.06 um strip -- ~5 kohm: isolates the sinks' gate feeds (lna_s2d's XRX1, XRX2, each 19.5 kohm to a 1 pF MIM) from the tail's gate
XRSF2 rsf_1 vsf vss sky130_fd_pr__res_high_po w=0.35 l=1.545
* vcm: vdd through an RC, no DC (the pair's gates draw none): the pair's gates at vdd put the tail
* node t as high as the 1.62 V supply allows (R5); the pair's drains sit ~0.3 V lower, within its Vth
XRCM1 vdd rcm_1 vss sky130_fd_pr__res_high_po w=0.35 l=1.545 ; 2 strips of 1.545 um as drawn: the value of one 4.06 um strip -- ~5 kohm: with XCM, 2.5 ns, and 2.44 GHz ripple on vdd 38x down
XRCM2 rcm_1 vcm vss sky130_fd_pr__res_high_po w=0.35 l=1.545
* bypass: every output to vss
XCG vg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4       ; 1 pF: vg carries no DC, only M1's gate noise path
XCC vcas vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4     ; 1 pF: cascode gates' RF ground
XCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=15.8 l=15.8      ; 0.5 pF: 130 ohm at 2.44 GHz against the gate resistors' 19.5 kohm
XCT vtail vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4    ; 1 pF
XCTC vtailc vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2  ; 3.6 pF: XMTC gate's RF ground; with 1 pF (65 ohm) its gate moved and added 0.2 mS to the tail's admittance at t
XCS vsf vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4      ; 1 pF
.ends lna_bias
