* detector_reading: envelope_detector alone, no tone and then a centre-level tone at din
* The tone sets din to about 16.5 mV, din's amplitude at the centre level in reading B at tt
* (model_detector bench at -5.5 and -2.5 dBm, 13.8 and 19.5 mV, in the clean-clone
* run of commit 12d72d3).
.param tone_amplitude=53.6m
.param tone_start=600n

xdut din vdb det detref en en_b vdd 0 envelope_detector

* supply and enables, detector on from the start
vsupply vdd 0 {vdd}
ven en 0 {vdd}
ven_b en_b 0 0

* vdb from a copy of ztc_bias's preamp diode, with its bypass
xr_set vdd vdb 0 sky130_fd_pr__res_high_po w=1 l=82
xm_diode vdb vdb 0 0 sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xc_vdb vdb 0 sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* tone from 50 ohm through a C_B2-sized series cap, C_T's share as the shunt
vtone tone_source 0 dc 0 sin(0 {tone_amplitude} 2.45g {tone_start})
rtone tone_source tone 50
cseries tone din 245f
cshunt din 0 420f

* pin loads
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

.control
set num_threads=1
save v(din) v(det) v(detref)
tran 50p 1.5u 0 20p
let difference = v(det) - v(detref)
meas tran offset_v avg difference from=450n to=590n
meas tran reading_v avg difference from=1.35u to=1.5u
meas tran din_pp pp v(din) from=1.4u to=1.5u
let offset_mv = 1e3 * offset_v
let reading_mv = 1e3 * (reading_v - offset_v)
let din_mv = 500 * din_pp
echo "offset_mv = $&offset_mv"
echo "reading_mv = $&reading_mv"
echo "din_mv = $&din_mv"
.endc
.end
