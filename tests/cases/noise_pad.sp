* noise: matched resistive pad between a noiseless source and a noiseless load
.options temp=16.85
.param rseries=37.35 rshunt=150.48

vrf_in rf_emf_in 0 dc 0 ac 1
rrf_in rf_emf_in rf_s_in 50 noisy=0
cblock_in rf_s_in rfin 100p

rshunt_in rfin 0 {rshunt}
rseries rfin rfout {rseries}
rshunt_out rfout 0 {rshunt}

cblock_out rfout rf_load 100p
rload rf_load 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(rf_load) vrf_in lin 21 2.4g 2.5g
setplot previous
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
