* paths: test-tone paths at their test-mode operating point, AC at 2.4 to 2.5 GHz
.include benches/top.inc

xdut rfin rfout tone test en vref det detref vdd 0 front_end

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100

* test mode, reading A until en is altered
vtest test_source 0 {vdd}
rtest test_source test 100
ven en_source 0 {vdd}
ren en_source en 100

* RF ports, AC-coupled 50 ohm
vport1 port1_source 0 dc 0 ac 0
rport1 port1_source port1 50
cport1 port1 rfin 100p
cpad_rfin rfin 0 150f
vport2 port2_source 0 dc 0 ac 0
rport2 port2_source port2 50
cport2 port2 rfout 100p
cpad_rfout rfout 0 150f

* test tone, 50 ohm
vtone tone_source 0 dc 0 ac 1
rtone tone_source tone_series 50
ctone tone_series tone 100p
cpad_tone tone 0 150f

* detector pin loads
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

* one MIM unit on its own source, for the corner's unit value
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* reading A, tone driven
save v(tone) v(rfin) v(rfout) v(xdut.din) v(xdut.xinject.a) v(xdut.xinject.t) i(vunit)
ac lin 3 2.4g 2.5g
wrdata paths_a.txt v(tone) v(rfin) v(rfout) v(xdut.din) v(xdut.xinject.a) v(xdut.xinject.t) i(vunit)

* reading A, port 1 driven, for S21 with the test mode on
alter vtone acmag=0
alter vport1 acmag=1
save v(port1) v(port2)
ac lin 3 2.4g 2.5g
wrdata paths_s21.txt v(port1) v(port2)

* reading B, tone driven
alter vport1 acmag=0
alter vtone acmag=1
alter ven dc=0
save v(tone) v(xdut.din) v(xdut.xinject.n) v(xdut.xinject.m)
ac lin 3 2.4g 2.5g
wrdata paths_b.txt v(tone) v(xdut.din) v(xdut.xinject.n) v(xdut.xinject.m)
.endc
.end
