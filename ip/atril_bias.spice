.subckt atril_bias vin vss vbn vbp vcasn vcasp vcm
r1 vin vbn 100k
r2 vbn vss 100k
.ends
