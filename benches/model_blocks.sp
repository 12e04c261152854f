* model_blocks: operating point of the front end, then its blocks in fixtures at that bias
.include benches/top.inc

* whole circuit in normal mode, ports terminated as in the sparams bench
vsupply vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 100
vtest test_src 0 0
rtest test_src test 1k
ven en_src 0 {vdd}
ren en_src en 1k
rrf_in rf_s_in 0 50
cblock_in rf_s_in rfin 100p
cpad_in rfin 0 150f
cpad_out rfout 0 150f
cblock_out rfout rf_load 100p
rload rf_load 0 50
rtone tone_s 0 50
cblock_tone tone_s tone 100p
cpad_tone tone 0 150f
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

xdut rfin rfout tone test en vref det detref vdd 0 front_end

* rf_pair, every terminal on its own source
* The control section moves each source to the circuit's bias before any sweep.
vf_d1 f_d1 0 0.7
vf_g1 f_g1 0 0.9
vf_s1 f_s1 0 0.02
vf_d2 f_d2 0 1.8
vf_g2 f_g2 0 1.5
vf_s2 f_s2 0 0.7
vf_vdd f_vdd 0 {vdd}
* The replica copies sit on a source of their own at the middle node's bias.
* Tied to f_s2, the replica M1's gate capacitance would couple g1 into s2,
* and tied to ground, the replica M2's junctions in s2's well would conduct.
vf_replica f_replica 0 0.7
xf_pair f_d1 f_g1 f_s1 f_d2 f_g2 f_s2 f_replica f_replica f_replica f_vdd 0 rf_pair

* drain currents as voltages, for .noise
hf_noise1 f_noise1 0 vf_d1 1
hf_noise2 f_noise2 0 vf_d2 1

* gate networks: ztc_bias with the replica and M1's gate bypass, without M1
xf_bias vref f_vg1 f_vdb vdd 0 vdd 0 ztc_bias
xf_replica f_vg2 f_rmid f_rsource vdd 0 vdd 0 replica_mirror
xf_replica_pair f_vg1 f_vg1 f_vg1 f_rmid f_rmid f_rmid f_vg2 f_rmid f_rsource vdd 0 rf_pair
if_vg1 0 f_vg1 dc 0 ac 0
if_vg2 0 f_vg2 dc 0 ac 0

* lna_core's coils, poly resistors, MIM caps and VG1 bypass, each on its own
* The model bench writes their instances into this file from circuits/lna_core.spice,
* so the fixtures keep the core's geometry.
.include lna_core_passives.inc

* coils, driven at a and returned through a source at b
vc_in_a c_in_a 0 dc 0.1 ac 1
vc_in_b c_in_b 0 0
vc_mid_a c_mid_a 0 dc 0.1 ac 1
vc_mid_b c_mid_b 0 0
vc_load_a c_load_a 0 dc 0.1 ac 1
vc_load_b c_load_b 0 0

* poly resistors of lna_core
vr_mid_a r_mid_a 0 dc 0.1 ac 1
vr_mid_b r_mid_b 0 0
vr_load_a r_load_a 0 dc 0.1 ac 1
vr_load_b r_load_b 0 0
vr_g2_a r_g2_a 0 dc 0.1 ac 1
vr_g2_b r_g2_b 0 0
vr_out_a r_out_a 0 dc 0.1 ac 1
vr_out_b r_out_b 0 0

* MIM caps of lna_core
vm_mid_a m_mid_a 0 dc 0 ac 1
vm_mid_b m_mid_b 0 0
vm_couple_a m_couple_a 0 dc 0 ac 1
vm_couple_b m_couple_b 0 0
vm_out_a m_out_a 0 dc 0 ac 1
vm_out_b m_out_b 0 0

* tone injector in normal mode, seen from rfin and from rfout
vi_in_rfin i_in_rfin 0 dc 0 ac 1
vi_in_rfout i_in_rfout 0 0
ri_in_tone i_in_tone_s 0 50
ci_in_block i_in_tone_s i_in_tone 100p
ci_in_pad i_in_tone 0 150f
vi_in_din i_in_din 0 0.7
xi_in i_in_tone i_in_rfin i_in_rfout i_in_din 0 vdd 0 vdd vdd 0 tone_injector
vi_out_rfin i_out_rfin 0 0
vi_out_rfout i_out_rfout 0 dc 0 ac 1
ri_out_tone i_out_tone_s 0 50
ci_out_block i_out_tone_s i_out_tone 100p
ci_out_pad i_out_tone 0 150f
vi_out_din i_out_din 0 0.7
xi_out i_out_tone i_out_rfin i_out_rfout i_out_din 0 vdd 0 vdd vdd 0 tone_injector

* injector caps, one port driven at a time, every port on a source at 0 V but din
vk_tone k_tone 0 0
vk_a k_a 0 0
vk_t k_t 0 0
vk_n k_n 0 0
vk_m k_m 0 0
vk_din k_din 0 0.7
vk_vdd k_vdd 0 {vdd}
xk_caps k_tone k_a k_t k_n k_m k_din k_vdd 0 injector_caps

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* in-circuit bias
op
let bias_vg1 = v(xdut.vg1)
let bias_s1 = v(rfin)
let bias_d1 = v(xdut.xcore.d1)
let bias_g2 = v(xdut.xcore.g2)
let bias_mid = v(xdut.xcore.mid)
let bias_d2 = v(xdut.xcore.d2)
let bias_din = v(xdut.din)
let bias_idd = -i(vsupply)
echo "vg1 s1 d1 g2 mid d2 din idd" > model_bias.txt
echo "$&bias_vg1 $&bias_s1 $&bias_d1 $&bias_g2 $&bias_mid $&bias_d2 $&bias_din $&bias_idd" >> model_bias.txt

* fixtures to that bias
alter vf_d1 dc = $&bias_d1
alter vf_g1 dc = $&bias_vg1
alter vf_s1 dc = $&bias_s1
alter vf_d2 dc = $&bias_d2
alter vf_g2 dc = $&bias_g2
alter vf_s2 dc = $&bias_mid
alter vf_replica dc = $&bias_mid
alter vi_in_din dc = $&bias_din
alter vi_out_din dc = $&bias_din
alter vk_din dc = $&bias_din

* sweep ends, 60 mV either side of each bias
* The top end sits half a step further, so that rounding never drops the last point.
let span = 0.06
let top = 0.0605
let g1_low = bias_vg1 - span
let g1_high = bias_vg1 + top
let s1_low = bias_s1 - span
let s1_high = bias_s1 + top
let d1_low = bias_d1 - span
let d1_high = bias_d1 + top
let g2_low = bias_g2 - span
let g2_high = bias_g2 + top
let s2_low = bias_mid - span
let s2_high = bias_mid + top
let d2_low = bias_d2 - span
let d2_high = bias_d2 + top
set g1_sweep = "$&g1_low $&g1_high"
set s1_sweep = "$&s1_low $&s1_high"
set d1_sweep = "$&d1_low $&d1_high"
set g2_sweep = "$&g2_low $&g2_high"
set s2_sweep = "$&s2_low $&s2_high"
set d2_sweep = "$&d2_low $&d2_high"

* passives and fixtures at DC
op
let r_coil_in = 0.1 / i(vc_in_b)
let r_coil_mid = 0.1 / i(vc_mid_b)
let r_coil_load = 0.1 / i(vc_load_b)
let r_mid = 0.1 / i(vr_mid_b)
let r_load = 0.1 / i(vr_load_b)
let r_g2 = 0.1 / i(vr_g2_b)
let r_out = 0.1 / i(vr_out_b)
let id1 = -i(vf_d1)
let id2 = -i(vf_d2)
echo "r_coil_in r_coil_mid r_coil_load r_mid r_load r_g2 r_out id1 id2" > model_dc.txt
echo "$&r_coil_in $&r_coil_mid $&r_coil_load $&r_mid $&r_load $&r_g2 $&r_out $&id1 $&id2" >> model_dc.txt

* DC sweeps of each rf_pair terminal in 1 mV steps
dc vf_g1 $g1_sweep 1m
wrdata model_sweep_g1.txt v(f_g1) i(vf_d1) i(vf_d2)
dc vf_s1 $s1_sweep 1m
wrdata model_sweep_s1.txt v(f_s1) i(vf_d1) i(vf_d2)
dc vf_d1 $d1_sweep 1m
wrdata model_sweep_d1.txt v(f_d1) i(vf_d1) i(vf_d2)
dc vf_g2 $g2_sweep 1m
wrdata model_sweep_g2.txt v(f_g2) i(vf_d1) i(vf_d2)
dc vf_s2 $s2_sweep 1m
wrdata model_sweep_s2.txt v(f_s2) i(vf_d1) i(vf_d2)
dc vf_d2 $d2_sweep 1m
wrdata model_sweep_d2.txt v(f_d2) i(vf_d1) i(vf_d2)

* Y-parameters of rf_pair at 2.45 GHz, one terminal driven at a time
alter @vf_d1[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_y_d1.txt i(vf_d1) i(vf_g1) i(vf_s1) i(vf_d2) i(vf_g2) i(vf_s2)
alter @vf_d1[acmag] = 0
alter @vf_g1[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_y_g1.txt i(vf_d1) i(vf_g1) i(vf_s1) i(vf_d2) i(vf_g2) i(vf_s2)
alter @vf_g1[acmag] = 0
alter @vf_s1[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_y_s1.txt i(vf_d1) i(vf_g1) i(vf_s1) i(vf_d2) i(vf_g2) i(vf_s2)
alter @vf_s1[acmag] = 0
alter @vf_d2[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_y_d2.txt i(vf_d1) i(vf_g1) i(vf_s1) i(vf_d2) i(vf_g2) i(vf_s2)
alter @vf_d2[acmag] = 0
alter @vf_g2[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_y_g2.txt i(vf_d1) i(vf_g1) i(vf_s1) i(vf_d2) i(vf_g2) i(vf_s2)
alter @vf_g2[acmag] = 0
alter @vf_s2[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_y_s2.txt i(vf_d1) i(vf_g1) i(vf_s1) i(vf_d2) i(vf_g2) i(vf_s2)
alter @vf_s2[acmag] = 0

* passives, the injector's off-state load and the gate networks at 2.45 GHz
alter @if_vg1[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_passives.txt i(vc_in_a) i(vc_in_b) i(vc_mid_a) i(vc_mid_b) i(vc_load_a) i(vc_load_b) i(vr_mid_a) i(vr_mid_b) i(vr_load_a) i(vr_load_b) i(vr_g2_a) i(vr_g2_b) i(vr_out_a) i(vr_out_b) i(vm_mid_a) i(vm_couple_a) i(vm_out_a) i(vi_in_rfin) i(vi_out_rfout) v(f_vg1)
alter @if_vg1[acmag] = 0
alter @if_vg2[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_vg2.txt v(f_vg2)
alter @if_vg2[acmag] = 0

* gate networks at the two-tone spacing and at twice the band, for the second-order products
alter @if_vg1[acmag] = 1
ac lin 1 20meg 20meg
wrdata model_vg1_difference.txt v(f_vg1)
ac lin 1 4.9g 4.9g
wrdata model_vg1_double.txt v(f_vg1)
alter @if_vg1[acmag] = 0
alter @if_vg2[acmag] = 1
ac lin 1 20meg 20meg
wrdata model_vg2_difference.txt v(f_vg2)
ac lin 1 4.9g 4.9g
wrdata model_vg2_double.txt v(f_vg2)
alter @if_vg2[acmag] = 0

* injector caps with the divider node, then din, driven
alter @vk_n[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_caps_n.txt i(vk_tone) i(vk_a) i(vk_t) i(vk_n) i(vk_m) i(vk_din) i(vk_vdd)
alter @vk_n[acmag] = 0
alter @vk_din[acmag] = 1
ac lin 1 2.45g 2.45g
wrdata model_caps_din.txt i(vk_tone) i(vk_a) i(vk_t) i(vk_n) i(vk_m) i(vk_din) i(vk_vdd)
alter @vk_din[acmag] = 0

* drain current noise of each device at 2.45 GHz
* A one-point .noise leaves only its spectrum plot, with no integrated one.
* The gate sources carry 1 V of AC only because .noise needs an input.
alter @vf_g1[acmag] = 1
alter @vf_g2[acmag] = 1
noise v(f_noise1) vf_g1 lin 1 2.45g 2.45g
wrdata model_noise_m1.txt onoise_spectrum
noise v(f_noise2) vf_g2 lin 1 2.45g 2.45g
wrdata model_noise_m2.txt onoise_spectrum
.endc
.end
