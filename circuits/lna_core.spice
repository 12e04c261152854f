* lna_core: stacked common-gate and common-source LNA with its coils
.subckt lna_core rfin rfout vg1 vg2 vdd vss

* input match
* The coil's DC resistance carries the whole stack current, so it also sets
* part of M1's bias. The 150 fF pad on rfin is tuned out by this coil.
xl_in rfin vss vss coil ind=8.9n

* rf pair
xpair d1 vg1 rfin d2 g2 mid vdd vss rf_pair
xc_g1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* interstage tank, about 7 kohm of poly across the coil
xl_mid d1 mid vss coil ind=13.8n
xr_mid d1 mid vss sky130_fd_pr__res_high_po w=1.41 l=30
xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* M2 gate coupling and bias
xc_couple d1 g2 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xr_g2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=20.3

* load and output L-match
* The series MIM blocks DC and the shunt coil holds rfout at 0 V.
xl_load vdd d2 vss coil ind=18.2n
xc_out d2 rfout sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xl_out rfout vss vss coil ind=1.73n

.ends lna_core
