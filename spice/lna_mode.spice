* lna_mode -- the gain-mode drivers: lowgain (static CMOS in, low = the specification's mode)
* switches the cascodes' finger groups (lna_cascode) between vcas and vss.
* Ports: lowgain tx vcas ghg glg vdd vss. ghg: gate of the tank cascode's switched group, at vcas
* in high gain; glg: gate of the steering cascode's switched group, at vcas in low gain; both at
* vss in transmit (tx high), where lna_bias pulls vcas to vss too.
* Budget: no DC in either state (CMOS gates only; the switched gates draw none); the pull-ups
* run from vcas, so each switched gate sits exactly at the always-on groups' gate (one gate level,
* design review Q1) and XMPC's 20 uA recharges vcas after a toggle (lg_settle <= 1 us).
* Each gate is a NOR with tx, so that in transmit both switched gates are pulled to vss by an
* nfet: a plain inverter from vcas would leave the high gate at |Vtp| (~0.5 V) once vcas falls.
.subckt lna_mode lowgain tx vcas ghg glg vdd vss
* lowgain's complement, from vdd
XMIP lgb lowgain vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; logic inverter: drives two gates of about 2 fF
XMIN lgb lowgain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ghg = NOR(lowgain, tx), pulled up to vcas: the tank group on in high gain
XMHP1 hp lowgain vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nwell at vdd: source at vcas (1.3-1.45 V) keeps |Vgs| 1.3 V on, +0.4 V off
XMHP2 ghg tx hp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; two in series, about 8 kohm: with the gate's 0.5 pF bypass, 4 ns against the 1 us settling row
XMHN1 ghg lowgain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; off-state pull-down: the group's gate to vss in low gain
XMHN2 ghg tx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; and in transmit
* glg = NOR(lgb, tx), pulled up to vcas: the steering group on in low gain
XMLP1 lp lgb vcas vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP2 glg tx lp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN1 glg lgb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN2 glg tx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends lna_mode
