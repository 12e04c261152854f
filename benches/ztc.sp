* ztc: ZTC points of M1 with the input coil in its source leg and of M2, against their in-circuit bias
.include benches/top.inc

vsupply vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 100
vtest test_src 0 0
rtest test_src test 1k
ven en_src 0 {vdd}
ren en_src en 1k

* quiet 50 ohm ports
rrf_in rf_s_in 0 50
cblock_in rf_s_in rfin 100p
cpad_in rfin 0 150f
cpad_out rfout 0 150f
cblock_out rfout rf_load 100p
rload rf_load 0 50
rtone tone_s 0 50
cblock_tone tone_s tone 100p
cpad_tone tone 0 150f
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

xdut rfin rfout tone test en vref det detref vdd 0 front_end

* M1 alone, with a copy of lna_core's input coil under its source
* The replica copies are off: no drain voltage on the M1 copy, and the M2 copy
* with every terminal on its p-well.
xchar_m1 char_d1 char_g1 char_s1 0 0 0 0 0 0 vdd 0 rf_pair
xchar_coil char_s1 0 0 coil ind=8.9n
vchar_d1 char_d1 0 0.7
vchar_g1 char_g1 0 0.9

* M2 alone
xchar_m2 0 0 0 char_d2 char_g2 char_s2 char_s2 char_s2 0 vdd 0 rf_pair
vchar_d2 char_d2 0 1.8
vchar_s2 char_s2 0 0.7
vchar_g2 char_g2 char_s2 0.85

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* in-circuit bias at the corner temperature
op
let vg1 = v(xdut.vg1)
let vgs1 = v(xdut.vg1) - v(rfin)
let vgs2 = v(xdut.xcore.g2) - v(xdut.xcore.mid)
let vd1 = v(xdut.xcore.d1)
let vmid = v(xdut.xcore.mid)
let vd2 = v(xdut.xcore.d2)
echo "vg1 vgs1 vgs2 vd1 vmid vd2" > ztc_bias.txt
echo "$&vg1 $&vgs1 $&vgs2 $&vd1 $&vmid $&vd2" >> ztc_bias.txt

* core stack current over the replica's, through the input coil and the
* replica's enable switch
let core_ma = 1e3 * @r.xdut.xcore.xl_in.rseries[i]
let replica_ma = 1e3 * @m.xdut.xreplica.xm_switch.msky130_fd_pr__nfet_01v8[id]
let replica_ratio = core_ma / replica_ma
echo "core_ma = $&core_ma"
echo "replica_ma = $&replica_ma"
echo "replica_ratio = $&replica_ratio"

* the fixtures take the drain and source voltages of the circuit
alter vchar_d1 dc = $&vd1
alter vchar_d2 dc = $&vd2
alter vchar_s2 dc = $&vmid

foreach celsius -20 27 120
  option temp=$celsius
  dc vchar_g1 0.55 1.25 4m
  let vgs = v(char_g1)
  let id = -i(vchar_d1)
  let temp_c = vgs * 0 + $celsius
  wrdata ztc_m1_t$celsius vgs id temp_c
  dc vchar_g2 0.55 1.25 4m
  let vgs = v(char_g2) - v(char_s2)
  let id = -i(vchar_d2)
  let temp_c = vgs * 0 + $celsius
  wrdata ztc_m2_t$celsius vgs id temp_c
end
.endc
.end
