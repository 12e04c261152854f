* front_end: 2.45 GHz current-reused LNA with its gain test mode
.subckt front_end rfin rfout tone test en vref det detref vdd vss

* mode decoder
xcontrol test en core_en core_en_b det_en det_en_b sel_a sel_a_b sel_b sel_b_b vdd vss test_control

* bias
xbias vref vg1 vdb core_en core_en_b vdd vss ztc_bias
xreplica vg2 replica_mid replica_source core_en core_en_b vdd vss replica_mirror

* signal path
xcore rfin rfout vg1 vg2 replica_mid replica_source vdd vss lna_core

* test paths and detector
xinject tone rfin rfout din sel_a sel_a_b sel_b sel_b_b vdd vss tone_injector
xdetector din vdb det detref det_en det_en_b vdd vss envelope_detector

.ends front_end
