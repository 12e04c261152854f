* coil: lumped off-core inductor, Q of 10 at 2.45 GHz and 27 C
.subckt coil a b vss ind=1n tempco=1

* Half the loss sits in the series resistor and half in the parallel one at
* 27 C. Both quadratics pass exactly through Q = 11.5, 10 and 7 at -20, 27
* and 120 C, and 10 + sqrt(101) is the parallel ratio that makes Q exactly 10.
* tempco scales both resistors' coefficients, and tempco=0 holds the 27 C Q
* at every temperature for design runs.
.param omega = {2*3.141592653589793*2.45e9}
rseries a inner coil_series r={omega*ind/20}
lcoil inner b {ind}
rparallel inner b coil_parallel r={(10+sqrt(101))*omega*ind}

* end capacitance, 5 fF per nH
cend_a a vss {5e-15*ind/1e-9}
cend_b b vss {5e-15*ind/1e-9}

.model coil_series r tnom=27 tc1={tempco*3.39060156e-3} tc2={tempco*1.30934771e-5}
.model coil_parallel r tnom=27 tc1={tempco*-3.18665946e-3} tc2={tempco*-2.12443413e-7}
.ends coil
