* rf_pair_gm: M1 transconductance at its in-circuit bias
vsupply vdd 0 {vdd}
vg1 g1 0 dc 0.948 ac 1
vs1 s1 0 0.034
vd1 d1 0 0.59

* M2 held off, its well and source at ground
vm2 d2 0 0
vg2 g2 0 0
vs2 s2 0 0

* replica off, every terminal at ground
vrd2 rd2 0 0
vrs2 rs2 0 0
vrs1 rs1 0 0

xdut d1 g1 s1 d2 g2 s2 rd2 rs2 rs1 vdd 0 rf_pair

.control
set num_threads=1
op
let id1_ma = -i(vd1)*1000
echo "id1_ma = $&id1_ma"
ac lin 1 1meg 1meg
let gm1_ms = real(-i(vd1))*1000
echo "gm1_ms = $&gm1_ms"
.endc
.end
