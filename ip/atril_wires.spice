* atril_wires
.subckt atril_wires vin vss err gate vcm vbn vbp vcasn vcasp

* ERROR AMPLIFIER OUTPUT
* err runs about 100 um to the summing pair and the test mux between vss shields. A vin or gate
* wire one track beyond a shield still couples about 0.2 fF, which counts against err's ripple.
cerr err vss 30f $ 100 um of met2 with its shields
cerrvin err vin 0.2f
cerrgate err gate 0.2f

* PASS GATE
cgate gate vss 20f $ summing output to the pass cell's gate pin; the grid inside is extracted

* REFERENCES
cvcm vcm vss 30f $ to the summing divider and the mux
cvbn vbn vss 20f
cvbp vbp vin 10f
cvcasn vcasn vss 10f
cvcasp vcasp vin 10f
.ends atril_wires
