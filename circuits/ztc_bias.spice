* ztc_bias: VG1 from the reference ladder, buffered, and VDB from a copy of the detector's preamp
.subckt ztc_bias vref vg1 vdb en en_b vdd vss

* The ladder and VDB have no enable and stay on in every mode, off included,
* so a test reading started from off never waits for VDB to settle.

xladder vref tap_g vss bias_ladder

* VDB: a diode-connected copy of the detector's preamp at a tenth of its width, so the preamp
* is the mirror's output. It carries 11 to 13 times this leg's current over the CI corners, not
* 10, because its drain sits at 0.88 to 1.13 V against the diode's 0.69 to 0.76 V at L = 0.15.
* A ladder tap held the preamp's gate at a fixed 0.70 V, so its current ran from 135 to 512 uA
* over the corners, and the tap's 41 kohm with 3.3 pF took about 140 ns to return the charge
* that each detector enable leaves on din. The diode's 1.7 to 1.9 kohm returns it in about 6 ns.
* 27.5 kohm from vdd sets 40 uA at tt (29 to 42 uA over the corners), and the preamp carries
* 351 to 486 uA (detector_law bench).
xr_set vdd vdb vss sky130_fd_pr__res_high_po w=1 l=82
* same length as the preamp's fingers, a tenth of its 60 um
xm_diode vdb vdb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 3.3 pF holds VDB against the detector's RF, which reaches it through din's 20 kohm
xc_vdb vdb vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* VG1 buffer in unity feedback
xota tap_g vg1 vg1 en en_b vdd vss bias_ota
* holds M1 off when the core is disabled
xm_vg1_off vg1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cwire_vg1 vg1 vss 30f
cwire_vdb vdb vss 30f

.ends ztc_bias

* bias_ladder: VG1 tap on the reference
* The stability bench opens the OTA loop on its own copy of this ladder.
.subckt bias_ladder vref tap_g vss

* VG1 leg, 6 uA
* 0.953 V from 1.20 V. The 2.5 um fingers of rf_pair moved both devices'
* ZTC windows up by 40 to 90 mV, and the supply current change holds 15%
* only from about 0.94 V up.
xr_g_top vref tap_g vss sky130_fd_pr__res_high_po w=0.35 l=42
xr_g_bottom tap_g vss vss sky130_fd_pr__res_high_po w=0.35 l=162

.ends bias_ladder
