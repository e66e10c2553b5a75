* pad3db -- test case of the noise bench's method: a matched 3 dB resistive pad.
* Written for this project. A matched pad of loss L at temperature T has F = 1 + (L - 1) T / 290 K,
* so 3 dB (L = 1.9953) reads 3.48 dB at 85 C and 2.55 dB at -40 C (the plan's known answers).
* The source resistor is noiseless (noisy=0), as in the benches' fixture; the method adds the
* 290 K source noise. The 50 ohm load is the next stage's and noiseless, as the benches' load.
* The temperature is set by the test through .temp (TEMP_C is replaced before the run).
.temp TEMP_C
.options klu=0
Vsrc emf 0 dc 0 ac 2
Rsrc emf in 50 noisy=0
* T pad for 50 ohm, 3 dB: series 8.5499 ohm, shunt 141.9 ohm, series 8.5499 ohm
R1 in mid 8.5499
R2 mid 0 141.9
R3 mid out 8.5499
Rload out 0 50 noisy=0
.control
noise v(out) vsrc lin 1 2.44e9 2.44e9 1
print all > noise_all.txt
.endc
.end
