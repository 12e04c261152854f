* injector_caps: MIM unit array and oxide shunt of the test-tone paths
.subckt injector_caps tone a t n m din vdd vss

* C_A, tone to path A node, 4 units for about -30 dBm at rfin
xa1 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa2 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa3 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xa4 tone a sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C_T, path T node to din, one unit
* One unit keeps din's capacitance, and so the loaded C_B2 branch at n, small.
xt1 t din sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C_B1, tone to divider node, 8 units
xb1 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb2 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb3 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb4 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb5 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb6 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb7 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xb8 tone n sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C_B2, path B node to din, 7 units
xc1 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc2 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc3 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc4 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc5 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc6 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xc7 m din sky130_fd_pr__cap_mim_m3_1 w=4 l=4

* C_N, 7.7 pF in 35 cells of 0.22 pF
* The channel sits at n, which a resistor holds at 0 V, and the gate at vdd, so every cell
* is inverted whenever the supply is up. C_B1 and the loaded C_B2 branch are under 5% of
* the shunt at n, so the MIM corner barely moves the divider. L = 1 um fingers keep the
* channel resistance near 3 ohm per cell.
xn1 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn2 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn3 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn4 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn5 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn6 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn7 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn8 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn9 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn10 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn11 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn12 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn13 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn14 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn15 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn16 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn17 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn18 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn19 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn20 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn21 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn22 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn23 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn24 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn25 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn26 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn27 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn28 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn29 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn30 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn31 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn32 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn33 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn34 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xn35 n vdd n vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

.ends injector_caps
