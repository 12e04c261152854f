* tone_injector with two fingers on path B's series switch
.subckt tone_injector tone rfin rfout din sel_a sel_a_b sel_b sel_b_b vdd vss
xcaps tone a t n m din vdd vss injector_caps
xsa a sel_a rfin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xha a sel_a_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xst t sel_a rfout vss sky130_fd_pr__nfet_01v8 w=10 l=0.15
xht t sel_a_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
xsb1 m sel_b n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
xsb2 m sel_b n vss sky130_fd_pr__nfet_01v8 w=16 l=0.15
xhb m sel_b_b vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4
xkeep tone vdd vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
xrn n vss vss sky130_fd_pr__res_high_po w=1 l=60
cwire_a a vss 5f
.ends tone_injector
