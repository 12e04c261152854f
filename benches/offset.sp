* offset: detector reading with no tone, at the operating points of readings A and B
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

* RF ports and tone, AC-coupled 50 ohm with no drive
vport1 port1_source 0 dc 0
rport1 port1_source port1 50
cport1 port1 rfin 100p
cpad_rfin rfin 0 150f
vport2 port2_source 0 dc 0
rport2 port2_source port2 50
cport2 port2 rfout 100p
cpad_rfout rfout 0 150f
vtone tone_source 0 dc 0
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
save v(det) v(detref)

* reading A, TEST and EN high
op
let offset_a_mv = 1000 * (v(det) - v(detref))
print offset_a_mv

* reading B, TEST high and EN low
alter ven dc=0
op
let offset_b_mv = 1000 * (v(det) - v(detref))
print offset_b_mv
.endc
.end
