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
* The coil is tuned with the drawn rf_pair's drain capacitance and the
* degenerated M2 below, which puts the gain peak at 2.37 GHz at tt and
* 2.45 GHz at slow_hot. A peak under the band centre rises toward it when hot
* and holds part of the gain.
xl_mid d1 mid vss coil ind=13.5n
xr_mid d1 mid vss sky130_fd_pr__res_high_po w=1.41 l=30
* 1.5 pF leaves 42 ohm under M2's source. The degeneration flattens M2's gm
* over temperature and pays for the L-match's coil term (2.32 dB of gain
* change at tt against 2.74 dB with 3.1 pF, on the first drawn pair). Less
* bypass costs S11 at fast_cold.
xc_mid mid vss sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5

* M2 gate coupling and bias
xc_couple d1 g2 sky130_fd_pr__cap_mim_m3_1 w=14.6 l=14.6
xr_g2 vg2 g2 vss sky130_fd_pr__res_high_po w=0.69 l=20.3

* output L-match
* The series MIM and the shunt coil turn 50 ohm into R_d = 175 ohm at the
* drain (Q_m = 1.58). The coil tunes out the section's own reactance and
* about 225 fF at the drain, so it carries (Q_m + w C_d R_d) / Q_L, about 23%
* of the drain conductance at 27 C, and its Q fall costs gain when hot. Higher
* drain resistances held the gain change only with less middle-node bypass,
* which took S11 at fast_cold past -9.5 dB.
* The coil sits 5% above resonance, which splits the MIM corner's S22 error
* evenly between slow_hot and fast_cold.
xl_load vdd d2 vss coil ind=5.24n
* 254 ohm takes what is left of 1/R_d after M2 (about 2.1 kohm) and the coil
xr_load vdd d2 vss sky130_fd_pr__res_high_po w=5.73 l=3.2
* 0.89 pF (-j73 ohm at 2.45 GHz) is Q_m times the port's 49 ohm, less the
* pad's own -j5.6 ohm
xc_out d2 rfout sky130_fd_pr__cap_mim_m3_1 w=20.9 l=20.9
* 5.3 kohm holds rfout at 0 V for the T switch, 1% of the port's conductance
xr_out rfout vss vss sky130_fd_pr__res_high_po w=1 l=15

.ends lna_core
