* C_N's cells of the extracted injector_caps, with the channel at 0 V and the gate on vdd
vsupply vdd 0 {vdd}
vn n 0 dc 0 ac 1

${cells}

.control
set num_threads=1
ac lin 1 2.45g 2.45g
let cn_ff = -1e15 * imag(i(vn)) / (2 * pi * 2.45e9)
let cn_series_ohm = real(-1 / i(vn))
print cn_ff
print cn_series_ohm
.endc
.end
