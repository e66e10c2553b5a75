* lna_mode -- the gain-mode drivers: lowgain (static CMOS in, low = the specification's mode)
* switches the cascodes' finger groups (lna_cascode) between vcas and vss.
* Ports: lowgain tx vcas ghg glg vss. ghg: gate of the tank cascode's switched group, at vcas
* in high gain; glg: gate of the steering cascode's switched group, at vcas in low gain; both at
* vss in transmit (tx high), where lna_bias pulls vcas to vss too.
* Budget: no DC in either state (CMOS gates only; the switched gates draw none). The block runs
* from vcas alone, nwell included (every node lies between vss and vcas; lowgain at vdd is above
* vcas by 0.2-0.6 V, which holds its pfets off): no vdd line to draw. The pull-ups run from
* vcas, so each switched gate sits exactly at the always-on groups' gate (one gate level, design
* review Q1), and XMPC's 20 uA recharges vcas after a toggle (lg_settle <= 1 us).
* Each gate is a NOR with tx, so that in transmit both switched gates are pulled to vss by an
* nfet: a plain inverter from vcas would leave the high gate at |Vtp| (~0.5 V) once vcas falls.
.subckt lna_mode lowgain tx vcas ghg glg vss
* lowgain's complement, from vcas
XMIP lgb lowgain vcas vcas sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; logic inverter: drives two gates of about 2 fF
XMIN lgb lowgain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ghg = NOR(lowgain, tx), pulled up to vcas: the tank group on in high gain
XMHP1 hp lowgain vcas vcas sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; source and nwell at vcas (1.3-1.45 V): |Vgs| 1.3 V on; lowgain at vdd puts +0.2-0.6 V on its gate, off
XMHP2 ghg tx hp vcas sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58      ; two in series, about 8 kohm: the gate's 1 pF bypass charges in about 8 ns; the settling is vcas's recharge (lgsettle)
XMHN1 ghg lowgain vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; off-state pull-down: the group's gate to vss in low gain
XMHN2 ghg tx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58      ; and in transmit
* glg = NOR(lgb, tx), pulled up to vcas: the steering group on in low gain
XMLP1 lp lgb vcas vcas sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLP2 glg tx lp vcas sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLN1 glg lgb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMLN2 glg tx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* each switched gate's own RF bypass, drawn beside the drivers: 1 pF, 65 ohm at 2.44 GHz against
* the group's ~20 fF of gate (3.3 kohm), so about 2% of its source's swing reaches the gate
* (a 0.5 pF bypass cost 0.1 dB of high gain: docs/notes/lowgain-gate-bypass.md); each toggle
* draws 1 pF x 1.4 V from vcas's 4.2 pF (a 0.16 V dip that XMPC's 20 uA refills in about 100 ns,
* lgsettle, schematic)
XCBH ghg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCBL glg vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends lna_mode
