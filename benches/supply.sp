* supply: power in normal mode, test mode off, taken from a transient
.include benches/top.inc

vsupply vdd_src 0 pwl(0 0 100n {vdd})
rsupply vdd_src vdd 0.2
vref_src vref_src 0 {vref}
rvref vref_src vref 100
vtest test_src 0 0
rtest test_src test 200
ven en_src 0 pwl(0 0 100n {vdd})
ren en_src en 200

* quiet 50 ohm ports
rrf rf_s 0 50
crf_block rf_s rfin 20p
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
save i(vsupply) i(vref_src) v(vdd) v(vref)
tran 100p 1.5u
meas tran idd_avg avg i(vsupply) from=1.4u to=1.5u
meas tran iref_avg avg i(vref_src) from=1.4u to=1.5u
meas tran vdd_avg avg v(vdd) from=1.4u to=1.5u
let idd_ma = -idd_avg * 1e3
let power_mw = -idd_avg * vdd_avg * 1e3
let vref_ua = -iref_avg * 1e6
print idd_ma power_mw vref_ua
.endc
.end
