* envelope_detector: preamp and square-law source follower with an offset replica
.subckt envelope_detector din vdb det detref en en_b vdd vss

* preamp gate bias
* vdb is the gate of ztc_bias's diode copy of this preamp, so the preamp is a current mirror.
* 20 kohm, far above the 2.45 GHz reactance of din, settles din in about 8 ns
xrbias vdb din vss sky130_fd_pr__res_high_po w=1 l=60

* common-source preamp
* wide for gm at about 0.5 mA, mirrored from ztc_bias's w=6 diode, six fingers to share the drains
xmpre pout din vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
* 1.5 kohm, corner near 1.4 GHz, leaves follower headroom at 1.62 V
xrload supply pout vss sky130_fd_pr__res_high_po w=2 l=8
* enable header, under 20 mV drop
xmhead supply en_b vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* enable charge compensation
* At enable, pout rises by about 1 V and the preamp's gate-drain overlap pushes charge into din,
* which it can only return through vdb, and the 11 fF from en_b takes that charge back at the
* same edge. The value was set while vdb was a 41 kohm ladder tap: 9 fF left +0.6 mV on vdb at
* slow_hot, and 13 fF overshot to -0.8 mV and 279 ns of settling at slow_cold. With vdb now the
* mirror's diode, what is left returns in about 6 ns, and the value was not tuned again.
xcomp en_b din sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

* sink reference
* The sinks take their gate from this local diode and never from vdb. Their gate charge
* would otherwise kick vdb at every enable.
* 85 kohm sets about 10 uA. The follower stays in weak inversion, and its hold cap charges
* twice as fast as at 5 uA, which took 50 ns off the slowest reading at slow_hot (scratch
* runs of the extracted function deck, 196 to 146 ns).
* Drawn as four equal segments in series, folded to fit the leaf.
xrsink1 supply sink_a vss sky130_fd_pr__res_high_po w=0.5 l=32.5
xrsink2 sink_a sink_b vss sky130_fd_pr__res_high_po w=0.5 l=32.5
xrsink3 sink_b sink_c vss sky130_fd_pr__res_high_po w=0.5 l=32.5
xrsink4 sink_c sinkbias vss sky130_fd_pr__res_high_po w=0.5 l=32.5
* same size as the sinks
xmsinkdiode sinkbias sinkbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector follower
* wide and short for weak inversion with little gate load on the preamp, 10 um2 for offset
* Two halves of w=10, placed common-centroid with the replica's halves.
xmfollow1 vdd pout sense vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfollow2 vdd pout sense vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* long and in strong inversion, so its mismatch reaches the reading divided down
* Two halves of w=1, placed common-centroid with the replica's halves.
xmsink1 sense sinkbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsink2 sense sinkbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* hold cap, 0.47 pF, a 140 ohm RF ground at the follower source
xhold sense vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
* 5 kohm into the 1 pF pin load keeps the 2.45 GHz ripple under 1% of a reading
xrout sense det vss sky130_fd_pr__res_high_po w=1 l=15

* replica
* 10 kohm and 60 fF pass the preamp's DC and take the tone down about 22 dB. The reading is
* the follower's lag behind pout minus this filter's, so while pout still drifts with vdb the
* filter's time constant times that drift shows up in the reading. At 20 kohm that term held
* reading A at slow_hot outside 1% until 236 ns with vdb on its ladder tap. At 10 kohm both
* readings were 1 to 3% lower over the CI corners; since vdb became the mirror's diode it
* hardly drifts, and the filter was kept at 10 kohm.
* Drawn as two equal segments folded beside the follower row, which keeps pout's wiring short.
xrfilter1 pout filter_mid vss sky130_fd_pr__res_high_po w=1 l=15
xrfilter2 filter_mid filtered vss sky130_fd_pr__res_high_po w=1 l=15
xcfilter filtered vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* copies of the follower side, device for device
xmreplica1 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmreplica2 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsinkref1 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsinkref2 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xholdref senseref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xroutref senseref detref vss sky130_fd_pr__res_high_po w=1 l=15

.ends envelope_detector
