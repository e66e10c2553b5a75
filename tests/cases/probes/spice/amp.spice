* amp -- a test input for tests/test_probes.py (not IP): one level with a kit nfet, a kit poly
* resistor, a plain resistor and an instance of a second level, so that each probe form has a
* device to reach.
.subckt amp in out vdd vss
XM1 d in vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ; the probed transistor
XR1 vdd d vss sky130_fd_pr__res_high_po w=0.35 l=10          ; its load
R1 d out 10
xbuf out vss buf
.ends amp
