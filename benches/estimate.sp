* gain estimate from the two detector readings against S21
.include benches/top.inc
.param tone_amplitude=0.4
.param low_amplitude=0.1265
.param hold=300n

* At the default reltol of 1e-3, reading A moved by 4% between 20 and 10 ps
* steps, so reltol is tightened. KLU is faster here than the default solver.
.options klu reltol=1e-4

xdut rfin rfout tone test en vref det detref vdd 0 front_end

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100

* Readings in test mode, each held for one hold: no tone, A at full level,
* A at the low level, B at the low level, B at full level. The test-mode
* AC runs raise TEST through etest, which is off in the transient.
vtest test_pwl 0 pwl(0 0 20n 0 20.2n {vdd})
etest test_source test_pwl vdd 0 0
rtest test_source test 100
ven en_source 0 pwl(0 {vdd} {20n+3*hold} {vdd} {20n+3*hold+0.2n} 0)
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

* test tone from 50 ohm, -4 dBm available at full level and 10 dB less at
* the low level, the carrier scaled by a stepped envelope
vcarrier carrier 0 sin(0 1 2.45g)
vlevel level 0 pwl(0 0 {20n+hold} 0 {20n+hold+1n} {tone_amplitude}
+ {20n+2*hold} {tone_amplitude} {20n+2*hold+1n} {low_amplitude}
+ {20n+4*hold} {low_amplitude} {20n+4*hold+1n} {tone_amplitude})
btone tone_source 0 v = v(carrier) * v(level)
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

* two-port in reading A's mode, TEST and EN high
alter etest gain=1
alter vport2 acmag=0
alter vport1 acmag=1
ac lin 3 2.4g 2.5g
wrdata estimate_test_port1.txt v(port1) v(port2)
alter vport1 acmag=0
alter vport2 acmag=1
ac lin 3 2.4g 2.5g
wrdata estimate_test_port2.txt v(port1) v(port2)
alter etest gain=0

* readings, saving only what they use, because save adds to the AC runs' list
delete all
save v(test) v(en) v(level) v(det) v(detref)
tran 50p 1.52u 0 20p
linearize v(test) v(en) v(level) v(det) v(detref)
wrdata estimate_tran.txt v(test) v(en) v(level) v(det) v(detref)
.endc
.end
