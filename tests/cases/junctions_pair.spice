* pair, extracted by Magic
.subckt pair d g s b vdd
X0 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4 l=0.15 nf=2
X2 s s s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3
+ as=4.0 ps=20 w=2 l=0.15
X3 vdd g vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=4 as=0 ps=0 w=1 l=0.15
X4 d vdd sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 d s 1.5e-15
Cw1 g b 2.25e-16
.ends pair
