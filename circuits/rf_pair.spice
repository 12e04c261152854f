* rf_pair: common-gate M1 under common-source M2, sized for the replica mirror
* VG1 target 0.897 V at tt

* Both devices are L = 0.18 um, 32 fingers of 5 um, so they run at the same
* current density. M2 sits in an isolated p-well (deep n-well) with its body
* tied to its own source s2, which removes the body effect from VG2's headroom.
* The deep n-well under M2's p-well is tied to vdd. Magic extracts no device
* for the p-well to deep n-well junction or for the deep n-well to substrate,
* so vdd connects to nothing here. The extracted netlist carries both as
* capacitance.
.subckt rf_pair d1 g1 s1 d2 g2 s2 vdd vss

* common gate
xm1 d1 g1 s1 vss sky130_fd_pr__nfet_01v8 l=0.18 w=160 nf=32
+ ad=23.2 as=24.65 pd=169.3 ps=179.9

* common source, isolated p-well
xm2 d2 g2 s2 s2 sky130_fd_pr__nfet_01v8 l=0.18 w=160 nf=32
+ ad=23.2 as=24.65 pd=169.3 ps=179.9

.ends rf_pair
