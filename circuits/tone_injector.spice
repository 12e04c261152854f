* tone_injector: switched test-tone paths into the LNA input and the detector
.subckt tone_injector tone rfin rfout din sel_a sel_a_b sel_b sel_b_b vdd vss

* capacitor array, C_N gate on vdd
xcaps tone a t n m din vdd vss injector_caps

* path A, tone into rfin
* series switch about 40 ohm, small beside the 470 ohm of C_A
xsa a sel_a rfin vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
* shunt holds the node at 0 V, off-state load on the series side kept small
xha a sel_a_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* path T, rfout into din
* same sizes as path A
xst t sel_a rfout vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xht t sel_a_b vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* path B, divider into din
* Both switches are about 15 ohm, 5% of the 310 ohm of C_B2, because their resistance is in
* series with C_B2 in one reading or the other and would move the ratio as it drifts with
* process and temperature.
xsb m sel_b n vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
xhb m sel_b_b vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* DC returns
* 20 kohm each, far above the 50 ohm tone source and the 51 ohm of C_N
xrtone tone vss vss sky130_fd_pr__res_high_po w=1 l=60
xrn n vss vss sky130_fd_pr__res_high_po w=1 l=60

* wire loads
cwire_a a vss 5f
cwire_t t vss 5f
cwire_m m vss 5f

.ends tone_injector
