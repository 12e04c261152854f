* stability: bias OTA loop gain under the core's load, and VG1 start-up
.include benches/top.inc

* open loop
* The OTA is taken out of ztc_bias and driven from its own copy of the bias
* ladder, since the unity loop closes inside ztc_bias. A 1 MH choke closes the
* loop at DC and a 1 F cap injects the test signal at the inverting input.
vsupply_open vdd_open 0 {vdd}
vref_open vref_open 0 {vref}
ven_open en_open 0 {vdd}
ven_b_open en_b_open 0 0
xladder_open vref_open tap_open 0 bias_ladder
xota tap_open feedback vg1_open en_open en_b_open vdd_open 0 bias_ota
lbreak vg1_open feedback 1meg
cinject feedback inject 1
vinject inject 0 dc 0 ac 1

* load on the open loop, as in front_end
xm_vg1_off vg1_open en_b_open 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_vg1 vg1_open 0 30f
xreplica_open vg2_open mid_open source_open en_open en_b_open vdd_open 0 replica_mirror
xcore_open rfin_open rfout_open vg1_open vg2_open mid_open source_open vdd_open 0 lna_core
crf_open rfin_open rfin_open_s 20p
rrf_open rfin_open_s 0 50
cout_open rfout_open rfout_open_s 20p
rout_open rfout_open_s 0 50

* whole front end for start-up, EN rising at 200 ns with TEST low
vsupply vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 100
vtest test_src 0 0
rtest test_src test 200
ven en_src 0 pwl(0 0 200n 0 201n {vdd})
ren en_src en 200
rrf rfin_s 0 50
crf_block rfin_s rfin 20p
cpad_in rfin 0 150f
rtone tone_s 0 50
ctone_block tone_s tone 20p
cpad_tone tone 0 150f
cpad_out rfout 0 150f
cout_block rfout rfout_load 20p
rload rfout_load 0 50
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg
xdut rfin rfout tone test en vref det detref vdd 0 front_end

.control
set num_threads=1

* loop gain
ac dec 50 1k 10g
let loop = -v(vg1_open)/v(feedback)
let loop_db = vdb(loop)
let loop_deg = 180/pi*cph(loop)
meas ac unity_hz when loop_db=0 fall=1
meas ac unity_deg find loop_deg at=unity_hz
let ota_pm_deg = 180 + unity_deg
let dc_gain_db = loop_db[0]
echo "ota_pm_deg = $&ota_pm_deg"
let unity_mhz = unity_hz/1e6
echo "unity_mhz = $&unity_mhz"
echo "dc_gain_db = $&dc_gain_db"

* start-up from EN
save v(en) v(xdut.vg1) v(xdut.xbias.tap_g) v(xdut.vg2) v(xdut.xcore.g2)
tran 0.1n 1.2u 0 0.2n
meas tran t_en when v(en)=0.9 rise=1
meas tran vg1_final avg v(xdut.vg1) from=1.1u to=1.2u
meas tran tap_final avg v(xdut.xbias.tap_g) from=1.1u to=1.2u
meas tran vg2_final avg v(xdut.vg2) from=1.1u to=1.2u
meas tran g2_final avg v(xdut.xcore.g2) from=1.1u to=1.2u
meas tran vg1_peak max v(xdut.vg1) from=200n to=1.2u
let outside = abs(v(xdut.vg1) - vg1_final) gt 0.01*vg1_final
let vg1_startup_ns = (vecmax(outside*time) - t_en)*1e9
let outside2 = abs(v(xdut.vg2) - vg2_final) gt 0.01*vg2_final
let vg2_startup_ns = (vecmax(outside2*time) - t_en)*1e9
let outside3 = abs(v(xdut.xcore.g2) - g2_final) gt 0.01*g2_final
let m2_gate_startup_ns = (vecmax(outside3*time) - t_en)*1e9
let vg1_overshoot_mv = (vg1_peak - vg1_final)*1000
let vg1_error_mv = (vg1_final - tap_final)*1000

echo "vg1_error_mv = $&vg1_error_mv"
echo "vg1_startup_ns = $&vg1_startup_ns"
echo "vg1_overshoot_mv = $&vg1_overshoot_mv"
echo "vg2_startup_ns = $&vg2_startup_ns"
echo "m2_gate_startup_ns = $&m2_gate_startup_ns"
.endc
.end
