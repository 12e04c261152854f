* lna_core: stacked common-gate and common-source LNA with its coils
.subckt lna_core rfin rfout vg1 vg2 replica_mid replica_source vdd vss

* input match
* The coil's DC resistance carries the whole stack current, so it also sets
* part of M1's bias. The 150 fF pad on rfin is tuned out by this coil.
xl_in rfin vss vss coil ind=8.9n

* rf pair with the replica copies
* vg2 is the replica M2's diode node, so the copies' drain, middle node and
* source leave through vg2, replica_mid and replica_source.
xpair d1 gate1 rfin d2 gate2 mid vg2 replica_mid replica_source vdd vss rf_pair
xc_g1 vg1 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* drawn gate resistance
* Neither the kit's model nor the extraction has it. 64 fingers of 2.5 um
* with L = 0.18, each with one licon (152 ohm) and one mcon (9.3 ohm) at both
* ends, 0.85 squares of head and stem poly at each end and 13.9 squares over
* the channel at 48.2 ohm per square: 202.4 / 2 + 669.4 / 12 = 157.0 ohm a
* finger. The test of frontend/gate_resistance.py recomputes it from
* layout/core.tcl.
rgate1 vg1 gate1 2.45
rgate2 g2 gate2 2.45

* interstage tank, about 7 kohm of poly across the coil
* The coil was tuned with the first drawn rf_pair's drain capacitance, which
* put the gain peak at 2.42 GHz at tt. The redrawn pair with 2.5 um fingers
* carries more on d1 and moves it to 2.34 GHz (Design notes, Drawn core).
xl_mid d1 mid vss coil ind=13.3n
xr_mid d1 mid vss sky130_fd_pr__res_high_po w=1.41 l=30
* 3.1 pF leaves 21 ohm under M2's source. The degeneration flattens M2's gm
* over temperature (2.16 dB of gain change at tt against 2.54 dB with 5 pF)
* and costs noise figure more slowly than a lower interstage resistor does.
xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39

* M2 gate coupling and bias
xc_couple d1 g2 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xr_g2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=20.3

* load tank
* 56 ohm of poly sets the drain resistance near 50 ohm, so the coil carries
* about 2% of the drain conductance and its Q fall stays out of the gain. The
* drain is loaded this far because a matched drain near 500 ohm puts S21
* about 10 dB above its target.
xl_load vdd d2 vss coil ind=12n
xr_load vdd d2 vss sky130_fd_pr__res_high_po w=30 l=3.8

* output block
* The drain resistor alone looks back close to 50 ohm, with no coil in the
* signal path. 9.8 pF keeps the block's reactance near 7 ohm, so the MIM
* corner barely moves S22.
xc_out d2 rfout sky130_fd_pr__cap_mim_m3_1 w=70 l=70
* 5.3 kohm holds rfout at 0 V for the T switch, 1% of the port's conductance
xr_out rfout vss vss sky130_fd_pr__res_high_po w=1 l=15

.ends lna_core
