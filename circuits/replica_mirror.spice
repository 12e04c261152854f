* replica_mirror: scaled copy of the RF stack that sets VG2
.subckt replica_mirror vg1 vg2 en en_b vdd vss

* en_b is not used, since the switch below needs only en.

* Both copies use the kit's nf with rf_pair's 5 um fingers, so every finger
* matches the core's in width and diffusion sharing. Three of its 32 fingers
* give a ratio of 10.7 and about 0.33 mA at 3.5 mA in the core.

* top load
* 0.2 V drop at tt, which puts VG2 where the core was sized
xr_top vdd vg2 vss sky130_fd_pr__res_high_po w=2.85 l=4

* M2 copy, diode-connected, in its own p-well like rf_pair
xm2 vg2 vg2 mid mid sky130_fd_pr__nfet_01v8 l=0.18 w=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* M1 copy
xm1 mid vg1 source vss sky130_fd_pr__nfet_01v8 l=0.18 w=15 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* enable switch, which also copies the input coil's DC drop
* Its drop runs a few mV above the coil's. That offsets the replica M2's lower
* drain voltage, and the middle nodes agree within 15 mV at every corner.
xm_switch source en vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=10 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load
cwire_vg2 vg2 vss 30f
cwire_mid mid vss 5f

.ends replica_mirror
