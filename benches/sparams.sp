* sparams: two-port S-parameters of the front end in normal mode, 0.1 to 10 GHz
.include benches/top.inc

vsupply vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 100
vtest test_src 0 0
rtest test_src test 1k
ven en_src 0 {vdd}
ren en_src en 1k

* port 1, probed at the pad
vrf_in rf_emf_in 0 dc 0 ac 1
rrf_in rf_emf_in rf_s_in 50
cblock_in rf_s_in rf_p_in 100p
vprobe_in rf_p_in rfin 0
cpad_in rfin 0 150f

* port 2, probed at the pad
vrf_out rf_emf_out 0 dc 0 ac 0
rrf_out rf_emf_out rf_s_out 50
cblock_out rf_s_out rf_p_out 100p
vprobe_out rf_p_out rfout 0
cpad_out rfout 0 150f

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
save v(rfin) v(rfout) i(vprobe_in) i(vprobe_out)

* 10 MHz steps put points on 2.40, 2.45 and 2.50 GHz
ac lin 991 0.1g 10g
wrdata sparams_port1.txt v(rfin) i(vprobe_in) v(rfout) i(vprobe_out)

alter @vrf_in[acmag]=0
alter @vrf_out[acmag]=1
ac lin 991 0.1g 10g
wrdata sparams_port2.txt v(rfin) i(vprobe_in) v(rfout) i(vprobe_out)
.endc
.end
