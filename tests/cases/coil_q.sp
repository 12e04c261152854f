* coil: Q at 2.45 GHz, DC resistance and end capacitance at -20, 27 and 120 C
.include circuits/coil.spice
.param ind=5n
xcoil a b 0 coil ind={ind}
va a 0 dc 1m ac 1
vb b 0 0

.control
set num_threads=1
foreach celsius -20 27 120
  option temp=$celsius
  ac lin 1 2.45g 2.45g
  let z = 1 / i(vb)
  let q = imag(z) / real(z)
  let cend = imag(-i(va) - i(vb)) / (2 * pi * 2.45g)
  echo "ac $celsius $&q $&cend"
  op
  let rdc = 1m / i(vb)
  echo "dc $celsius $&rdc"
end
.endc
.end
