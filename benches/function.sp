* function: whole front end from power-up through every mode, logic as kit cells
.include benches/top.inc

* KLU runs this deck at tt in 337 CPU seconds against 367 with the default solver.
.options klu

.param tr = 1n
.param t_normal = 100n
.param t_rf = 1.2u
.param t_a1 = 1.5u
.param t_b1 = 2.5u
.param t_a2 = 3.5u
.param t_off1 = 4.5u
.param t_b0 = 4.8u
.param t_off2 = 5.8u
.param t_a0 = 6.1u
.param t_stop = 7.1u

* supply ramps over 100 ns from a source with 0.2 ohm
vsupply vdd_src 0 pwl(0 0 100n {vdd})
rsupply vdd_src vdd 0.2
vref_src vref_src 0 {vref}
rvref vref_src vref 100

* SoC logic pins: 200 ohm drivers with 1 ns edges, on vdd
vtest test_src 0 pwl(0 0 {t_a1} 0 {t_a1+tr} {vdd} {t_off1} {vdd} {t_off1+tr} 0 {t_b0} 0 {t_b0+tr} {vdd} {t_off2} {vdd} {t_off2+tr} 0 {t_a0} 0 {t_a0+tr} {vdd})
rtest test_src test 200
ven en_src 0 pwl(0 0 100n {vdd} {t_b1} {vdd} {t_b1+tr} 0 {t_a2} 0 {t_a2+tr} {vdd} {t_off1} {vdd} {t_off1+tr} 0 {t_a0} 0 {t_a0+tr} {vdd})
ren en_src en 200

* RF input: -30 dBm available from 50 ohm, on from 1.2 us until reading A
* It starts after the supply current has had 1.1 us to settle, because its
* first cycles disturb that current. The second sine starts 735 periods later
* in antiphase and cancels the first.
vrf_on rf_a 0 sin(0 20m 2.45g {t_rf} 0 0)
vrf_off rf_b rf_a sin(0 20m 2.45g {t_a1} 0 180)
rrf rf_b rf_s 50
crf_block rf_s rfin 20p
cpad_in rfin 0 150f

* tone: -4 dBm available from 50 ohm, on once the first reading starts
vtone tone_emf 0 sin(0 400m 2.45g {t_a1} 0 0)
rtone tone_emf tone_s 50
ctone_block tone_s tone 20p
cpad_tone tone 0 150f

* output into 50 ohm, AC-coupled
cpad_out rfout 0 150f
cout_block rfout rfout_load 20p
rload rfout_load 0 50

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
save v(rfout) v(det) v(detref) v(vdd) i(vsupply) v(xdut.vg1) v(xdut.vg2) v(xdut.din) v(xdut.vdb) v(test) v(en)
tran 20p 7.1u 0 20p
linearize
let idd = -i(vsupply)
let reading = v(det) - v(detref)
wrdata function.txt v(rfout) reading idd v(vdd) v(xdut.vg1) v(xdut.vg2) v(xdut.din) v(xdut.vdb)
.endc
.end
