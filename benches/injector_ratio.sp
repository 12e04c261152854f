* injector_ratio: divider figure of the injector caps at 2.45 GHz
vsupply vdd 0 {vdd}

* path A, tone into a held at 0 V
vtone_a tone_a 0 dc 0 ac 1
vmeter_a a_a 0 0
xpath_a tone_a a_a 0 n_a 0 0 vdd 0 injector_caps
xreturn_a n_a 0 0 sky130_fd_pr__res_high_po w=1 l=60

* path T, rfout tap into din
vtap_t t_t 0 dc 0 ac 1
vmeter_t din_t 0 0
xpath_t 0 0 t_t n_t 0 din_t vdd 0 injector_caps
xreturn_t n_t 0 0 sky130_fd_pr__res_high_po w=1 l=60

* path B, m joined to n as by the closed switch
vtone_b tone_b 0 dc 0 ac 1
vmeter_b din_b 0 0
xpath_b tone_b 0 0 n_b n_b din_b vdd 0 injector_caps
xreturn_b n_b 0 0 sky130_fd_pr__res_high_po w=1 l=60

.control
set num_threads=1
ac lin 1 2.45e9 2.45e9
let omega = 2*pi*2.45e9
let current_a = mag(i(vmeter_a))
let current_t = mag(i(vmeter_t))
let current_b = mag(i(vmeter_b))
let ca_ff = current_a/omega*1e15
let ct_ff = current_t/omega*1e15
let cb_ff = current_b/omega*1e15
let divider_ms = current_a*current_t/current_b*1000
echo "ca_ff = $&ca_ff"
echo "ct_ff = $&ct_ff"
echo "cb_ff = $&cb_ff"
echo "divider_ms = $&divider_ms"
.endc
.end
