* ota_offset: bias OTA in unity feedback against the VG1 tap
vsupply vdd 0 {vdd}
vref vref 0 {vref}
ven en 0 {vdd}
ven_b en_b 0 0

* the VG1 leg of ztc_bias
xr_g_top vref tap 0 sky130_fd_pr__res_high_po w=0.35 l=42
xr_g_bottom tap 0 0 sky130_fd_pr__res_high_po w=0.35 l=162

xdut tap out out en en_b vdd 0 bias_ota

.control
set num_threads=1
op
let offset = (v(out) - v(tap))*1000
let offset_mv = abs(offset)
echo "offset_signed_mv = $&offset"
echo "offset_mv = $&offset_mv"
let tap_v = v(tap)
echo "tap_v = $&tap_v"
.endc
.end
