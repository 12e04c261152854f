* linearity: two-tone IIP3 at 2.44 and 2.46 GHz, -25 dBm available per tone
.include benches/top.inc
.option reltol=1e-4

vsupply vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 100
vtest test 0 0
ven en_src 0 {vdd}
ren en_src en 200

vtone1 rf_a 0 sin(0 35.57m 2.44g 0 0 0)
vtone2 rf_b rf_a sin(0 35.57m 2.46g 0 0 0)
rrf rf_b rf_s 50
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
set wr_singlescale
set wr_vecnames
save v(rfout_load)
tran 5p 70n 0 5p
linearize
wrdata linearity.txt v(rfout_load)
.endc
.end
