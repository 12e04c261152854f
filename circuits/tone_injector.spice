* tone_injector: switched test-tone paths into the LNA input and the detector
.subckt tone_injector tone rfin rfout din sel_a sel_a_b sel_b sel_b_b vdd vss

* capacitor array, C_N gate on vdd
xcaps tone a t n m din vdd vss injector_caps

* path A, tone into rfin
* 16 ohm at tt, 25 ohm at slow_hot and 10 ohm at fast_cold, in series with C_A's 950 ohm.
* With C_A at twice its size (450 ohm), w = 10 (80 to 125 ohm) moved the injected current by
* 0.43 dB over the corners, and w = 48 by 0.05 dB. Wider costs S11 at fast_cold through the
* off-state load on rfin, which takes the three-stripe side for that reason.
xsa rfin sel_a a vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* holds a at 0 V in reading B, where it sets TONE's load through C_A
* At w = 4 (about 200 ohm) TONE's load differed between the readings by 0.09 dB over the corners.
xha a sel_a_b vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* path T, rfout into din
* About 4 ohm at tt and 6 ohm at slow_hot, against C_T's 160 ohm. The division moves with the
* square of the switch's share of that branch: 0.60 dB over the corners at w = 10, 0.12 dB at
* w = 32 and 0.05 dB at w = 80 with C_T at half its size, so the width doubled with C_T.
xst rfout sel_a t vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=20 ad=23.2 as=25.52 pd=165.8 ps=182.38
* the same share of C_T's branch as path B's shunt of C_B2's, so that din sees the same load in
* both readings
* At w = 4, with C_T at half its size, C_T's branch ended in about 200 ohm in reading B, and din's
* load differed between the readings by 1.0 dB at tt, moving 0.66 dB over the corners.
xht t sel_a_b vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* path B, divider into din
* The series switch is in series with C_B2's branch in reading B, and its loss is first order
* because din's load is lossy (the preamp's Miller term). At w = 32 it moved by 0.13 dB over the
* corners, at w = 64 by 0.05 dB. n takes the four-stripe side, since every junction on n drifts
* with the corner and moves the divider.
xsb n sel_b m vss sky130_fd_pr__nfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xhb m sel_b_b vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.15 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74

* DC returns
* 20 kohm, far above the 50 ohm tone source
xrtone tone vss vss sky130_fd_pr__res_high_po w=1 l=60
* About 5 kohm, still 100 times the 51 ohm of C_N. The wider switches leave more charge on n at
* each mode change, and through 20 kohm and n's 2 pF it held reading B at slow_cold outside 1%
* until 163 ns. At 5 kohm that reading settles in 102 ns (scratch run of the function deck).
xrn n vss vss sky130_fd_pr__res_high_po w=1 l=15

* wire loads
cwire_a a vss 5f
cwire_t t vss 5f
cwire_m m vss 5f

.ends tone_injector
