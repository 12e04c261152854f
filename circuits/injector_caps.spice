* injector_caps: MIM unit array and oxide shunt of the test-tone paths
* ports: tone a t n m din vdd vss, every series cap in 4 um x 4 um units of 34 fF
.subckt injector_caps tone a t n m din vdd vss

* C_A, tone to path A node, 4 units for about -30 dBm at rfin
xa1 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa2 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa3 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa4 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C_T, path T node to din, 6 units
xt1 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt2 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt3 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt4 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt5 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xt6 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4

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

* C_N, 1.27 pF of gate oxide in 16 cells
* The channel sits at n, which a resistor holds at 0 V, and the gate at vdd, so every cell
* is inverted whenever the supply is up. L = 1 um keeps each cell's channel resistance near 6 ohm.
xn1 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn2 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn3 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn4 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn5 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn6 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn7 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn8 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn9 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn10 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn11 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn12 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn13 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn14 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn15 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38
xn16 n vdd n vss sky130_fd_pr__nfet_01v8 w=6.9 l=1 ad=2.0 as=2.0 pd=14.38 ps=14.38

.ends injector_caps
