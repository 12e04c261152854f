* injector_caps: MIM unit array and oxide shunt of the test-tone paths
* ports: tone a t n m din vdd vss, every series cap in 4 um x 4 um units of 34 fF
.subckt injector_caps tone a t n m din vdd vss

* C_A, tone to path A node, 2 units for about -30 dBm at rfin from the -4 dBm tone
xa1 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa2 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C_T, path T node to din, 12 units, so din takes more of rfout in reading A and the readings
* stand further above the detector's offset. In reading B the path T shunt grounds this branch
* and it loads din, so K follows C_T closely (0.8 dB a unit from 8 to 12 units
* in scratch runs of the estimate deck) and C_A's halving.
xt1 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt2 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt3 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt4 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt5 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt6 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt7 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt8 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt9 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt10 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt11 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt12 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C_B1, tone to divider node, 12 units, large beside the C_B2 branch that also loads n
xb1 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb2 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb3 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb4 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb5 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb6 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb7 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb8 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb9 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb10 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb11 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb12 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C_B2, path B node to din, 6 units
xc1 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc6 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C_N, about 1.24 pF of gate oxide in 16 fingers
* The channel sits at n, which a resistor holds at 0 V, and the gate at vdd, so every finger
* is inverted whenever the supply is up. L = 1 um keeps each finger's channel resistance near
* 6 ohm. Neighbouring fingers share their diffusion, so n carries 17 stripes against the 32 of
* single cells. The junction on n drifts by about 20% over the corners (process and temperature)
* while the oxide holds within 0.2%, and the shared stripes halve its share of the divider's drift.
xn n vdd n vss sky130_fd_pr__nfet_01v8 w=110.4 l=1 nf=16 ad=16.01 as=18.01 pd=115.04 ps=129.42

.ends injector_caps
