* tempco: S21 at 2.45 GHz and supply current from -20 to 120 C, every 20 C and at 27 C
.include benches/top.inc

vsupply vdd 0 {vdd}
vref_src vref_src 0 {vref}
rvref vref_src vref 100
vtest test 0 0
ven en_src 0 {vdd}
ren en_src en 200

* port 1 driven, port 2 terminated, both 50 ohm
vrf rf_emf 0 dc 0 ac 1
rrf rf_emf rf_s 50
crf_block rf_s rfin 20p
cpad_in rfin 0 150f
rtone tone_s 0 50
ctone_block tone_s tone 20p
cpad_tone tone 0 150f
cpad_out rfout 0 150f
cout_block rfout rfout_load 20p
rload rfout_load 0 50
cdet det 0 1p
rdet det 0 10meg
cdetref detref 0 1p
rdetref detref 0 10meg

xdut rfin rfout tone test en vref det detref vdd 0 front_end

.control
set num_threads=1
echo "temp_c s21_db idd_a" > tempco.txt
foreach celsius -20 0 20 27 40 60 80 100 120
  option temp=$celsius
  op
  let idd_op = -i(vsupply)
  set idd_now = "$&idd_op"
  ac lin 1 2.45g 2.45g
  let s21_db = db(2 * v(rfout_load) / v(rf_emf))
  echo "$celsius $&s21_db $idd_now" >> tempco.txt
  destroy all
end
.endc
.end
