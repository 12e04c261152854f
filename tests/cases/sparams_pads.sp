* sparams: resistor networks between the two 50 ohm ports, probed as in the bench
.param rseries=37.35 rshunt_in=150.48 rshunt_out=150.48

* port 1
vrf_in rf_emf_in 0 dc 0 ac 1
rrf_in rf_emf_in rf_s_in 50
cblock_in rf_s_in rf_p_in 100p
vprobe_in rf_p_in rfin 0

* port 2
vrf_out rf_emf_out 0 dc 0 ac 0
rrf_out rf_emf_out rf_s_out 50
cblock_out rf_s_out rf_p_out 100p
vprobe_out rf_p_out rfout 0

* pi network
rshunt_in rfin 0 {rshunt_in}
rseries rfin rfout {rseries}
rshunt_out rfout 0 {rshunt_out}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 991 0.1g 10g
wrdata sparams_port1.txt v(rfin) i(vprobe_in) v(rfout) i(vprobe_out)
alter @vrf_in[acmag]=0
alter @vrf_out[acmag]=1
ac lin 991 0.1g 10g
wrdata sparams_port2.txt v(rfin) i(vprobe_in) v(rfout) i(vprobe_out)
.endc
.end
