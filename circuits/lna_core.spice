* lna_core: stacked common-gate and common-source LNA with its coils
.subckt lna_core rfin rfout vg1 vg2 vdd vss

* input match
* The coil's DC resistance carries the whole stack current, so it also sets
* part of M1's bias. The 150 fF pad on rfin is tuned out by this coil.
xl_in rfin vss vss coil ind=8.9n

* rf pair
xpair d1 vg1 rfin d2 g2 mid vdd vss rf_pair
xc_g1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* interstage tank
* 3.7 kohm of poly across the coil takes part of the coil's Q fall off the
* gain. Going lower costs noise figure at slow_hot faster than it buys flatness.
xl_mid d1 mid vss coil ind=13.8n
xr_mid d1 mid vss sky130_fd_pr__res_high_po w=1.41 l=15
xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* M2 gate coupling and bias
xc_couple d1 g2 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xr_g2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=20.3

* load tank
* 39 ohm of poly sets the drain resistance, so the coil carries about 1% of
* the drain conductance and its Q fall stays out of the gain. A drain near
* 500 ohm behind an L-match gives about 26 dB of S21, far above the target.
xl_load vdd d2 vss coil ind=22n
xr_load vdd d2 vss sky130_fd_pr__res_high_po w=30 l=2.3

* output pad
* The drain resistor and the 12.5 ohm series resistor make an L-pad that
* looks back 50 ohm with no coil in the signal path. Their positive tempco
* raises the gain slightly when hot.
xc_out d2 out_block sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xr_series out_block rfout vss sky130_fd_pr__res_high_po w=60 l=1
* 5.3 kohm holds rfout at 0 V for the T switch, 1% of the port's conductance
xr_out rfout vss vss sky130_fd_pr__res_high_po w=1 l=15

.ends lna_core
