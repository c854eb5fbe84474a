* atril_ldo
.subckt atril_ldo vin vss vout vref atb ff_off pass_off atb_en atb_sel0 atb_sel1 rst_n ff_trim0 ff_trim1 ff_trim2
xbias vin vss vbn vbp vcasn vcasp vcm pg atril_bias
xea vin vss vref fb err vbn vbp vcasn vcasp vcm pass_off pg atril_ea
xff vin vss err gate vbn vcm ff_off pass_off ff_trim0 ff_trim1 ff_trim2 atril_ff
xpass vin vss gate vout fb pass_off atril_pass
xtbuf vin vss atb atb_en atb_sel0 atb_sel1 fb err gate vcm vbn rst_n atril_tbuf

* WIRES BETWEEN BLOCKS
xwires vin vss err gate vcm vbn vbp vcasn vcasp atril_wires
.ends atril_ldo
