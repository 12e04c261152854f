* pair, extracted by Magic, cut short
.subckt pair d g s b
X0 s g d b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 w=2 l=0.15
X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.15
Cw0 d s 1.5e-15
