* model_detector: envelope detector fed through the reference path, reading B at two tone levels
.include benches/top.inc
.param tone_dbm=-5.5
.options klu

* VDB from ztc_bias, the core's OTA held off as in reading B
vsupply vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 100
xbias vref vg1 vdb 0 vdd vdd 0 ztc_bias

* tone injector with path B on, its RF ports terminated as the LNA's pads
xinject tone rfin rfout din 0 vdd vdd 0 vdd 0 tone_injector
rrf_in rfin 0 50
cpad_in rfin 0 150f
rrf_out rfout 0 50
cpad_out rfout 0 150f

* detector enabled, pin loads as in every bench
xdetector din vdb det detref vdd 0 vdd 0 envelope_detector
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

* test tone from 50 ohm, on from the start
vtone tone_source 0 dc 0 ac 1 sin(0 {sqrt(0.4*10**(tone_dbm/10))} 2.45g 0)
rtone tone_source tone_series 50
ctone tone_series tone 100p
cpad_tone tone 0 150f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* divider ratios of path B at 2.45 GHz
ac lin 1 2.45g 2.45g
wrdata detector_divider.txt v(tone) v(xinject.n) v(xinject.m) v(din)

save v(tone) v(din) v(det) v(detref)

* The tone starts from the no-tone operating point, so the first sample is the offset.
* The reading is a rectified difference of a few mV and needs 2 ps steps. At tt it read
* 4.10 mV with 20 ps steps, 4.58 mV with 2 ps and 4.62 mV with 1 ps.
tran 5p 200n 0 2p
linearize
wrdata detector_low.txt v(tone) v(din) v(det) v(detref)

alterparam tone_dbm=-2.5
reset
tran 5p 200n 0 2p
linearize
wrdata detector_high.txt v(tone) v(din) v(det) v(detref)
.endc
.end
