* atril_ldo
.subckt atril_ldo vin vss vout vref atb ff_off pass_off atb_en atb_sel0 atb_sel1 rst_n
xbias vin vss vbn vbp vcasn vcasp vcm atril_bias
xea vin vss vref fb err vbn vbp vcasn vcasp atril_ea
xff vin vss err gate vbn vcm ff_off pass_off atril_ff
xpass vin vss gate vout fb pass_off atril_pass
xtbuf vin vss atb atb_en atb_sel0 atb_sel1 fb err gate vcm vbn rst_n atril_tbuf

* WIRES BETWEEN BLOCKS
xwires vin vss err gate vcm vbn vbp vcasn vcasp atril_wires
.ends atril_ldo
