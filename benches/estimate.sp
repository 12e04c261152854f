* gain estimate from the two detector readings against S21
.include benches/top.inc
.param tone_amplitude=0.2

xdut rfin rfout tone test en vref det detref vdd 0 front_end

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100

* normal mode, then reading A without tone, with tone, then reading B, each held 1 us
vtest test_source 0 pwl(0 0 20n 0 20.2n {vdd})
rtest test_source test 100
ven en_source 0 pwl(0 {vdd} 2.02u {vdd} 2.0202u 0)
ren en_source en 100

* RF ports, AC-coupled 50 ohm
vport1 port1_source 0 dc 0 ac 1
rport1 port1_source port1 50
cport1 port1 rfin 100p
cpad_rfin rfin 0 150f
vport2 port2_source 0 dc 0 ac 0
rport2 port2_source port2 50
cport2 port2 rfout 100p
cpad_rfout rfout 0 150f

* test tone, -10 dBm available, from 1.02 us
vtone tone_source 0 dc 0 sin(0 {tone_amplitude} 2.45g 1.02u)
rtone tone_source tone_series 50
ctone tone_series tone 100p
cpad_tone tone 0 150f

* detector pin loads
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* two-port in normal mode, one port driven at a time
save v(port1) v(port2)
ac lin 3 2.4g 2.5g
wrdata estimate_port1.txt v(port1) v(port2)
alter vport1 acmag=0
alter vport2 acmag=1
ac lin 3 2.4g 2.5g
wrdata estimate_port2.txt v(port1) v(port2)

* readings
save v(test) v(en) v(tone) v(det) v(detref)
tran 50p 3.02u 0 20p
linearize v(test) v(en) v(tone) v(det) v(detref)
wrdata estimate_tran.txt v(test) v(en) v(tone) v(det) v(detref)
.endc
.end
