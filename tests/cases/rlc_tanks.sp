* rlc_tanks -- test case of the ac bench's peak and step finder: eight parallel RLC tanks of
* known resonance, each driven by 1 A AC, swept as the ac bench sweeps (2.0-2.9 GHz, 2 MHz).
* Written for this project. L = 3.7 nH, R = 567 ohm (Q = 10 at 2.44 GHz); C sets each
* resonance f_k = 1 / (2 pi sqrt(L C_k)). The test compares the finder with those values.
* Tank 8 resonates at 3.2 GHz, outside the sweep: the finder must fail on it.
.param lt=3.7n rt=567
.param f0=2.30e9 f1=2.335e9 f2=2.37e9 f3=2.405e9 f4=2.44e9 f5=2.48e9 f6=2.52e9 f7=2.56e9 f8=3.2e9
.param pi2=6.283185307179586
I0 0 n0 dc 0 ac 1
L0 n0 0 {lt}
R0 n0 0 {rt}
C0 n0 0 {1/(pi2*pi2*f0*f0*lt)}
I1 0 n1 dc 0 ac 1
L1 n1 0 {lt}
R1 n1 0 {rt}
C1 n1 0 {1/(pi2*pi2*f1*f1*lt)}
I2 0 n2 dc 0 ac 1
L2 n2 0 {lt}
R2 n2 0 {rt}
C2 n2 0 {1/(pi2*pi2*f2*f2*lt)}
I3 0 n3 dc 0 ac 1
L3 n3 0 {lt}
R3 n3 0 {rt}
C3 n3 0 {1/(pi2*pi2*f3*f3*lt)}
I4 0 n4 dc 0 ac 1
L4 n4 0 {lt}
R4 n4 0 {rt}
C4 n4 0 {1/(pi2*pi2*f4*f4*lt)}
I5 0 n5 dc 0 ac 1
L5 n5 0 {lt}
R5 n5 0 {rt}
C5 n5 0 {1/(pi2*pi2*f5*f5*lt)}
I6 0 n6 dc 0 ac 1
L6 n6 0 {lt}
R6 n6 0 {rt}
C6 n6 0 {1/(pi2*pi2*f6*f6*lt)}
I7 0 n7 dc 0 ac 1
L7 n7 0 {lt}
R7 n7 0 {rt}
C7 n7 0 {1/(pi2*pi2*f7*f7*lt)}
I8 0 n8 dc 0 ac 1
L8 n8 0 {lt}
R8 n8 0 {rt}
C8 n8 0 {1/(pi2*pi2*f8*f8*lt)}
.control
set wr_singlescale
set wr_vecnames
ac lin 451 2.0e9 2.9e9
wrdata tanks.txt v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8)
.endc
.end
