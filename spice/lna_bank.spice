* lna_bank -- 3-bit binary switched MIM bank on the LNA load tank (bit k = 2^k unit cells).
* Ports: tank tune2 tune1 tune0 vdd vss. Tune pin high = bit on = its MIMs grounded by the switch.
* Serves: tank (this bank adds 153-385 fF at tt), tuning (~33 fF a code step, sized on the gain
* peaks of the whole LNA's ac run: 2.32-2.55 GHz, top step 36 MHz at tt), bank (on/off ~2.5,
* Q >= 25 at every code: 57 at code 0 at tt), current (drivers and hold resistors draw no DC).
* Unit: one MIM w = l = 5.09 um (the model adds 0.15 um: 5.24 x 5.24 um x 2 fF/um2 = 55 fF) and
* 80 um of nfet_01v8 switch (40 fingers of 2 um, L = 0.15). The first cut had 50 fF and 72 um;
* its peaks spanned 2.35-2.56 GHz, short of tune_low (docs/notes/bank-span.md).
* MOS junctions, nf even, drain on the nf/2 inner strips: ad = 0.29*wf*nf/2, pd = nf*(wf+0.29),
* as = 0.29*wf*(nf/2+1), ps = (nf+2)*(wf+0.29); nf = 1: ad = as = 0.29*w, pd = ps = 2*(w+0.29).
.subckt lna_bank tank tune2 tune1 tune0 vdd vss

* bit 0: one unit. Off: drain at vdd via the hold R (junctions reverse-biased), gate at vss
XC0a tank d0 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09   ; unit MIM, 55 fF: step = Con - Coff = 55 - 22 = 33 fF
XM0 d0 g0 vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=40 ad=11.6 as=12.18 pd=91.6 ps=96.18 ; unit switch: 0.47 fF/um off at Vd 1.8 V -> ~37 fF at d0 in all, on/off ~2.5; Ron ~10 ohm (770 ohm um / 80 um) -> Q_on ~120; Ron x Coff 0.36 ps
XR0a d0 bb0 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; unit hold, ~200 kohm (>= 20k): Q of R || 37 fF ~100, one a unit so its 3.5 fF scales with the bit
XRG0a b0 g0 vss sky130_fd_pr__res_high_po w=0.35 l=100   ; gate feed ~100 kohm: the gate floats at RF (a driver's ~1 kohm at the gate cut code-0 Q to 19)
XP0a bb0 tune0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverted bit: drives only hold Rs and a gate, no DC, minimum size
XN0a bb0 tune0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
XP0b b0 bb0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit: drives the gate feed R only, minimum size
XN0b b0 bb0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
* wire: d0 2 fF
Cw_d0 d0 vss 2f
* wire: g0 2 fF
Cw_g0 g0 vss 2f
* wire: b0 2 fF
Cw_b0 b0 vss 2f
* wire: bb0 2 fF
Cw_bb0 bb0 vss 2f

* bit 1: two units, switch 2 x 80 um, two unit hold resistors
XC1a tank d1 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09   ; unit MIM
XC1b tank d1 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09   ; unit MIM
XM1 d1 g1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=80 ad=23.2 as=23.78 pd=183.2 ps=187.78 ; 2 unit switches
XR1a d1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; unit hold
XR1b d1 bb1 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; unit hold
XRG1a b1 g1 vss sky130_fd_pr__res_high_po w=0.35 l=100   ; gate feed ~100 kohm
XP1a bb1 tune1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverted bit, minimum size
XN1a bb1 tune1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
XP1b b1 bb1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit, minimum size
XN1b b1 bb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
* wire: d1 2 fF
Cw_d1 d1 vss 2f
* wire: g1 2 fF
Cw_g1 g1 vss 2f
* wire: b1 2 fF
Cw_b1 b1 vss 2f
* wire: bb1 2 fF
Cw_bb1 bb1 vss 2f

* bit 2: four units, switch 4 x 80 um, four unit hold resistors
XC2a tank d2 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09   ; unit MIM
XC2b tank d2 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09   ; unit MIM
XC2c tank d2 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09   ; unit MIM
XC2d tank d2 sky130_fd_pr__cap_mim_m3_1 w=5.09 l=5.09   ; unit MIM
XM2 d2 g2 vss vss sky130_fd_pr__nfet_01v8 w=320 l=0.15 nf=160 ad=46.4 as=46.98 pd=366.4 ps=370.98 ; 4 unit switches
XR2a d2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; unit hold
XR2b d2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; unit hold
XR2c d2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; unit hold
XR2d d2 bb2 vss sky130_fd_pr__res_high_po w=0.35 l=200   ; unit hold
XRG2a b2 g2 vss sky130_fd_pr__res_high_po w=0.35 l=100   ; gate feed ~100 kohm
XP2a bb2 tune2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverted bit, minimum size
XN2a bb2 tune2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
XP2b b2 bb2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; bit, minimum size
XN2b b2 bb2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum size
* wire: d2 2 fF
Cw_d2 d2 vss 2f
* wire: g2 2 fF
Cw_g2 g2 vss 2f
* wire: b2 2 fF
Cw_b2 b2 vss 2f
* wire: bb2 2 fF
Cw_bb2 bb2 vss 2f

.ends lna_bank
