* injector_caps, extracted by Magic
.subckt injector_caps tone a t n m din vdd vss
X0 vss vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X1 tone n sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X2 n vdd n vss sky130_fd_pr__nfet_01v8 ad=2.001 pd=14.38 as=2.001 ps=14.38 w=6.9 l=1
X3 t din sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X4 n vdd n vss sky130_fd_pr__nfet_01v8 ad=2.001 pd=14.38 as=2.001 ps=14.38 w=6.9 l=1
X5 m din sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X6 tone a sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 a din 9.641e-16
Cw1 a m 4.83e-18
Cw2 din m 1.09686e-14
Cw3 n vss 1.1589e-13
Cw4 t vss 6.55086e-14
Cw5 tone vss 1.2013e-13
.ends injector_caps
