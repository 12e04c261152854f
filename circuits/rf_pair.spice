* rf_pair: common-gate M1 under common-source M2, with their replica copies
* VG1 target 0.897 V at tt

* Both devices are L = 0.18 um, 64 fingers of 2.5 um, so they run at the same
* current density. M2 sits in an isolated p-well (deep n-well) with its body
* tied to its own source s2, which removes the body effect from VG2's headroom.
* The deep n-well under M2's p-well is tied to vdd. Magic extracts no device
* for the p-well to deep n-well junction or for the deep n-well to substrate,
* so vdd connects to nothing here. The extracted netlist carries both as
* capacitance.
*
* The replica copies are 6 fingers of each row, 64/6 = 10.67 of the core.
* Replica M1 shares g1. Replica M2 is diode-connected (rd2) and sits in M2's
* p-well, so its body is the core's middle node s2 instead of its own source
* rs2. The two middle nodes agree within about 15 mV, which moves the copy's
* threshold by well under 1 mV.
*
* Junction areas follow the drawing: 0.36 um between gates at the 0.54 um
* pitch, 0.325 um outside each end dummy, the dummies' outer stripes counted
* with the net they are tied to.
.subckt rf_pair d1 g1 s1 d2 g2 s2 rd2 rs2 rs1 vdd vss

* common gate, two rows of 32
xm1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 l=0.18 w=160 nf=64
+ ad=28.8 as=33.85 pd=183.04 ps=217.08

* common source, isolated p-well
xm2 d2 g2 s2 s2 sky130_fd_pr__nfet_01v8 l=0.18 w=160 nf=64
+ ad=28.8 as=31.33 pd=183.04 ps=200.06

* replica copies, 3 fingers at the inner end of each M1 row and at each end
* of M2's row
xr1 rs2 g1 rs1 vss sky130_fd_pr__nfet_01v8 l=0.18 w=15 nf=6
+ ad=5.225 as=5.225 pd=34.18 ps=34.18
xr2 rd2 rd2 rs2 s2 sky130_fd_pr__nfet_01v8 l=0.18 w=15 nf=6
+ ad=5.225 as=5.225 pd=34.18 ps=34.18

.ends rf_pair
