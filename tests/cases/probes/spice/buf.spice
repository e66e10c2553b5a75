* buf -- a test input for tests/test_probes.py (not IP): the second level that amp instantiates.
.subckt buf a vss
XMB a a vss vss sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
Cb a n1 1p
Rb n1 vss 1k
.ends buf
