* bias_ota: five-transistor OTA with an lvt input pair and its own reference
.subckt bias_ota inp inn out en en_b vdd vss

* reference, 8 uA
* switch sized for a drop of a few mV
xm_ref_switch ref_top en_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 136 kohm in four equal segments for a regular layout
xr_ref1 ref_top ref_a vss sky130_fd_pr__res_high_po w=0.35 l=33
xr_ref2 ref_a ref_b vss sky130_fd_pr__res_high_po w=0.35 l=33
xr_ref3 ref_b ref_c vss sky130_fd_pr__res_high_po w=0.35 l=33
xr_ref4 ref_c nbias vss sky130_fd_pr__res_high_po w=0.35 l=33
* long channel, so the tail copies it well
xm_ref nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail, 40 uA
* five reference units, saturated down to 0.24 V at ss, 1.62 V and -20 C
xm_tail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74

* input pair, one unit against four
* The output side carries four fifths of the tail and is mirrored four times,
* so a start-up from VG1 at 0 V slews at four times the tail current.
* Units of 8/2 give the lvt device 1.6 times the gm/gds of 8/1. The diode-side
* drain moves about 0.6 V with supply, process and temperature while the
* output sits at VG1, and the pair's gds sets most of the offset that this
* leaves. L = 3 takes only 0.3 mV more off it and adds 6 ns to the start-up.
xm_inp mirror inp tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_inn1 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_inn2 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_inn3 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xm_inn4 out inn tail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* mirror load
* W/L = 16 at L = 0.75 holds the diode's drain at 0.44 V at ss, 1.62 V and
* -20 C, where the inp unit has the least drain voltage. L = 1 hardly lowered
* the offset and slowed the start-up by 15 ns.
* The diode is 4.5% narrower than an output unit. With VG1 at its 0.95 V
* tap, the diode's drain sits 0.51 V below the output at ss, 1.62 V and
* -20 C and 0.07 V above it at ff, 1.98 V and 120 C, and the skew centres
* the offset between those two ends, within 4.7 mV.
xm_load_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=11.46 l=0.75 ad=3.32 as=3.32 pd=23.5 ps=23.5
xm_load_out1 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_load_out2 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_load_out3 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm_load_out4 out mirror vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.75 ad=3.48 as=3.48 pd=24.58 ps=24.58

* off state, minimum size since they carry no current
xm_bias_off nbias en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_mirror_off mirror en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias_ota
