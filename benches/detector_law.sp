* detector law exponent at the centre level, reading B at tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/injector_caps.spice
.include circuits/tone_injector.spice
.include circuits/envelope_detector.spice
.temp 27
.param tonedbm=-10

* supply, bias and reading B select lines
vdd vdd 0 1.8
vdb bias 0 0.708
rdb bias vdb 1k
cdb vdb 0 10p
vtest test 0 pwl(0 0 10n 0 10.5n 1.8)
rtest test det_en 100
vtestb testb 0 pwl(0 1.8 10n 1.8 10.5n 0)
rtestb testb det_en_b 100
rsela sel_a 0 100
vselab selab 0 1.8
rselab selab sel_a_b 100
vselb selb 0 pwl(0 0 10n 0 10.5n 1.8)
rselb selb sel_b 100
vselbb selbb 0 pwl(0 1.8 10n 1.8 10.5n 0)
rselbb selbb sel_b_b 100

* tone, RF pins terminated
vtone source 0 sin(0 {sqrt(8*50*10**(tonedbm/10)/1000)} 2.45g)
rtone source source_r 50
ctone source_r tone 10p
cpad_tone tone 0 150f
rrfin rfin 0 50
cpad_rfin rfin 0 150f
rrfout rfout 0 50
cpad_rfout rfout 0 150f

xinject tone rfin rfout din sel_a sel_a_b sel_b sel_b_b vdd 0 tone_injector
xdetector din vdb det detref det_en det_en_b vdd 0 envelope_detector
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

.control
set num_threads=1
let readings = vector(2)
let index = 0
foreach level -10.5 -9.5
  alterparam tonedbm = $level
  reset
  tran 10p 300n
  let vdiff = v(det) - v(detref)
  let reading = 0
  meas tran reading avg vdiff from=250n to=300n
  let readings[index] = reading
  let index = index + 1
end
let law_exponent = ln(readings[1]/readings[0]) / ln(10^(1/20))
let reading_mv = 1000*sqrt(readings[0]*readings[1])
print reading_mv law_exponent
.endc
.end
