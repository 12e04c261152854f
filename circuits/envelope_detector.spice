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
* Fed from vdd, not the switched supply: the eleven sink gates (528 um2) charged through this
* resistor at each enable, and the slowest reading at slow_hot took 212.6 ns against 134.1 ns
* from vdd (schematic detector in the function deck). The diode and sink gates stay charged in
* normal mode, at about 0.03 mW.
* About 68 kohm sets 15.6 uA a sink at tt (operating point). The follower stays in weak
* inversion, with Id/gm of 54 mV.
* Drawn as four equal segments in series, folded to fit the leaf.
xrsink1 vdd sink_a vss sky130_fd_pr__res_high_po w=0.5 l=24.5
xrsink2 sink_a sink_b vss sky130_fd_pr__res_high_po w=0.5 l=24.5
xrsink3 sink_b sink_c vss sky130_fd_pr__res_high_po w=0.5 l=24.5
xrsink4 sink_c sinkbias vss sky130_fd_pr__res_high_po w=0.5 l=24.5
* same size as each sink
xmsinkdiode sinkbias sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* detector follower
* wide and short for weak inversion with little gate load on the preamp, 20 um2 in all
* Two halves of w=10, at the centre of one row with the replica's halves on either side.
xmfollow1 vdd pout sense vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfollow2 vdd pout sense vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* One sink under each half, 48 um2 each, long for current matching: a sink's relative current
* error reaches the reading times the follower's Id/gm, so its area is six times that of w=1 l=8.
xmsink1 sense sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsink2 sense sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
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
* Drawn as two equal segments folded beside the preamp, which keeps pout's wiring short.
xrfilter1 pout filter_mid vss sky130_fd_pr__res_high_po w=1 l=15
xrfilter2 filter_mid filtered vss sky130_fd_pr__res_high_po w=1 l=15
xcfilter filtered vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* Four times the follower in area and in current, at the follower's current density, so its
* gate-source voltage matches the follower's and its threshold mismatch is half the follower's.
* The two sides' threshold mismatch adds as the root of the sum of squares, so this takes that
* term to 0.79 of what equal sides give. The replica draws no tone, so its size costs only
* current (125 uA at tt in test mode) and the filter's gate load.
* Eight halves of w=10, four on each side of the follower's halves.
xmreplica1 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmreplica2 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmreplica3 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmreplica4 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmreplica5 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmreplica6 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmreplica7 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmreplica8 vdd filtered senseref vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* one sink under each half, as on the follower side
xmsinkref1 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsinkref2 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsinkref3 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsinkref4 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsinkref5 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsinkref6 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsinkref7 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsinkref8 senseref sinkbias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* The replica's hold cap only smooths the filter's residue, so it stays at the follower's size.
xholdref senseref vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xroutref senseref detref vss sky130_fd_pr__res_high_po w=1 l=15

.ends envelope_detector
