* replica_mirror: load and enable of the replica copies that set VG2
.subckt replica_mirror vg2 mid source en en_b vdd vss

* en_b is not used, since the switch below needs only en.

* The copies of M1 and M2 are fingers of rf_pair's rows, 6 of each against the
* core's 64 (ratio 10.67), reached through lna_core's vg2, replica_mid and
* replica_source. About 0.35 mA at 3.7 mA in the core.

* top load
* 0.2 V drop at tt, which puts VG2 where the core was sized
xr_top vdd vg2 vss sky130_fd_pr__res_high_po w=2.85 l=4

* enable switch, which also copies the input coil's DC drop
* Its drop runs a few mV above the coil's. That offsets the replica M2's lower
* drain voltage, and the middle nodes agree within 15 mV at every corner.
xm_switch source en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load between rf_pair and this block
cwire_vg2 vg2 vss 30f
cwire_mid mid vss 5f

.ends replica_mirror
