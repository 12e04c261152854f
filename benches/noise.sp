* noise: noise figure of the front end in normal mode over 2.40 to 2.50 GHz
.include benches/top.inc

vsupply vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 100
vtest test_src 0 0
rtest test_src test 1k
ven en_src 0 {vdd}
ren en_src en 1k

* The source and load resistors are noiseless. The post-script adds the
* source's 4kTR at 290 K, so the reference stays at 290 K at every corner.
vrf_in rf_emf_in 0 dc 0 ac 1
rrf_in rf_emf_in rf_s_in 50 noisy=0
cblock_in rf_s_in rfin 100p
cpad_in rfin 0 150f

cpad_out rfout 0 150f
cblock_out rfout rf_load 100p
rload rf_load 0 50 noisy=0

* tone port terminated
rtone tone_s 0 50
cblock_tone tone_s tone 100p
cpad_tone tone 0 150f

* detector loads
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

xdut rfin rfout tone test en vref det detref vdd 0 front_end

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rf_load) vrf_in lin 21 2.4g 2.5g

* the spectra sit in the plot before the integrated totals
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
