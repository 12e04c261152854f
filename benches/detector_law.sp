* detector_law: reading B at two tone levels 3 dB apart around the centre level
.include benches/top.inc
.param tone_dbm=-5.5
.param tone_start=370n

* At the default reltol of 1e-3, reading A moved by 4% between 20 and 10 ps
* steps, so reltol is tightened. KLU is faster here than the default solver.
.options klu reltol=1e-4

xdut rfin rfout tone test en vref det detref vdd 0 front_end

* supply and reference
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100

* reading B from 20 ns, the tone from 370 ns
vtest test_source 0 pwl(0 0 20n 0 20.2n {vdd})
rtest test_source test 100
ven en_source 0 0
ren en_source en 100

* RF ports terminated in 50 ohm
rport1 port1 0 50
cport1 port1 rfin 100p
cpad_rfin rfin 0 150f
rport2 port2 0 50
cport2 port2 rfout 100p
cpad_rfout rfout 0 150f

* test tone from 50 ohm
vtone tone_source 0 dc 0 sin(0 {sqrt(0.4*10**(tone_dbm/10))} 2.45g {tone_start})
rtone tone_source tone_series 50
ctone tone_series tone 100p
cpad_tone tone 0 150f

* detector pin loads
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

* copy of the preamp load, to turn its drop into a current at this corner
vload load 0 1
xload load 0 0 sky130_fd_pr__res_high_po w=2 l=8

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(test) v(tone) v(det) v(detref) v(xdut.xdetector.supply) v(xdut.xdetector.pout) v(xdut.xdetector.sense) v(xdut.din) v(xdut.vdb) i(vsupply) i(vload)

* low level
tran 50p 720n 0 20p
linearize
let load_ohms = -1/i(vload)
let idd = -i(vsupply)
wrdata law_low.txt v(test) v(tone) v(det) v(detref) v(xdut.xdetector.supply) v(xdut.xdetector.pout) v(xdut.xdetector.sense) v(xdut.din) v(xdut.vdb) idd load_ohms

* high level
alterparam tone_dbm=-2.5
reset
tran 50p 720n 0 20p
linearize
let load_ohms = -1/i(vload)
let idd = -i(vsupply)
wrdata law_high.txt v(test) v(tone) v(det) v(detref) v(xdut.xdetector.supply) v(xdut.xdetector.pout) v(xdut.xdetector.sense) v(xdut.din) v(xdut.vdb) idd load_ohms
.endc
.end
