* ztc_bias: VG1 and VDB from the reference ladder, VG1 buffered
.subckt ztc_bias vref vg1 vdb en en_b vdd vss

* The ladder and VDB have no enable and stay on in every mode, off included,
* so a test reading started from off never waits for VDB to settle.

xladder vref tap_g vdb vss bias_ladder
* 3.3 pF holds VDB against the detector's RF from a 41 kohm tap
xc_vdb vdb vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* VG1 buffer in unity feedback
xota tap_g vg1 vg1 en en_b vdd vss bias_ota
* holds M1 off when the core is disabled
xm_vg1_off vg1 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load
cwire_vg1 vg1 vss 30f
cwire_vdb vdb vss 30f

.ends ztc_bias

* bias_ladder: VG1 and VDB taps on the reference
* The stability bench opens the OTA loop on its own copy of this ladder.
.subckt bias_ladder vref tap_g vdb vss

* VG1 leg, 7 uA
* the bottom resistor alone sets the VG1 tap (0.894 V from 1.20 V)
xr_g_top vref tap_g vss sky130_fd_pr__res_high_po w=0.35 l=42
xr_g_bottom tap_g vss vss sky130_fd_pr__res_high_po w=0.35 l=125

* VDB leg, 7 uA
* the bottom resistor alone sets VDB (0.70 V from 1.20 V)
xr_d_top vref vdb vss sky130_fd_pr__res_high_po w=0.35 l=70
xr_d_bottom vdb vss vss sky130_fd_pr__res_high_po w=0.35 l=98

.ends bias_ladder
