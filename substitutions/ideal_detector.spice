* envelope_detector: square law with no offset, for the substitution runs
.subckt envelope_detector din vdb det detref en en_b vdd vss

* the drawn detector's admittance on din at this corner
* The resistive part goes to vdb, which holds din's DC level as the drawn bias resistor does.
cload din vss ${din_load_ff}f
rload din vdb ${din_load_kohm}k

* square law, two 3 ns poles
* Two poles take the 4.9 GHz ripple below 0.02% of the reading and settle in about 25 ns.
bsquare square vss v = ${law_gain} * (v(din) - v(vdb)) * (v(din) - v(vdb))
rsmooth1 square smooth1 1k
csmooth1 smooth1 vss 3p
rsmooth2 smooth1 smooth2 1k
csmooth2 smooth2 vss 3p
bout det vss v = v(smooth2)
vreplica detref vss 0

.ends envelope_detector
