* drawn detector's load on din in reading A, at 2.45 GHz
.include benches/top.inc

xdut rfin rfout tone test en vref det detref vdd 0 front_end

* supply, reference and reading A held
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 100
vtest test 0 {vdd}
ven en 0 {vdd}

* ports and tone as in the estimate bench
rport1 port1 0 50
cport1 port1 rfin 100p
cpad_rfin rfin 0 150f
rport2 port2 0 50
cport2 port2 rfout 100p
cpad_rfout rfout 0 150f
vtone tone_source 0 dc 0 ac 1
rtone tone_source tone_series 50
ctone tone_series tone 100p
cpad_tone tone 0 150f
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let admittance = i(v.xdut.vdin_probe) / v(xdut.din)
let din_load_ff = 1e15 * imag(admittance) / (2 * pi * 2.45e9)
let din_load_kohm = 1e-3 / real(admittance)
print din_load_ff
print din_load_kohm
.endc
.end
