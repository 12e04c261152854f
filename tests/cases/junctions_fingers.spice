* fingers, extracted by Magic
.subckt fingers d g s b top bottom
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X1 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X2 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X3 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=1 l=0.15
X4 s s s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X5 s s s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
X6 top bottom sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X7 top bottom sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X8 bottom top sky130_fd_pr__cap_mim_m3_1 l=4 w=4
Cw0 d s 1.5e-15
.ends fingers
