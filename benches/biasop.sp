Atril bias operating point and supply ripple

* SUPPLY
vsup sup 0 dc {vdd} ac 1
rsup sup vin 10m
vmeas vin vinb 0

xdut vinb 0 vbn vbp vcasn vcasp vcm pg atril_bias

* LOADS
vld ld 0 0.9
xlbn ld vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbp ld vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlcn 0 vcasn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcp vin vcasp vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 200 kohm from vin stands for the feed-forward divider
xrdiv vin vcm 0 sky130_fd_pr__res_high_po w=0.35 l=215

* REFERENCE MIRROR
vmir mir 0 0.9
xmir mir vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
op
let ibias_ua = -i(vmir)*1e6
let isup_ua = i(vmeas)*1e6
let vin_vbp_v = v(vin) - v(vbp)
let vin_vcasp_v = v(vin) - v(vcasp)
let vbn_v = v(vbn)
let vcasn_v = v(vcasn)
let vcm_v = v(vcm)
echo "ibias_ua = $&ibias_ua"
echo "isup_ua = $&isup_ua"
echo "vbn_v = $&vbn_v"
echo "vin_vbp_v = $&vin_vbp_v"
echo "vcasn_v = $&vcasn_v"
echo "vin_vcasp_v = $&vin_vcasp_v"
echo "vcm_v = $&vcm_v"

* RIPPLE, PERCENT OF THE VIN RIPPLE
ac dec 10 1k 10meg
let rvbn = 100*mag(v(vbn)/v(vin))
let rvbp = 100*mag((v(vin) - v(vbp))/v(vin))
let rvcasn = 100*mag(v(vcasn)/v(vin))
let rvcasp = 100*mag((v(vin) - v(vcasp))/v(vin))
let rvcm = 100*mag(v(vcm)/v(vin))
meas ac vbn_10khz_pct find rvbn at=10k
meas ac vbn_1mhz_pct find rvbn at=1meg
meas ac vbp_10khz_pct find rvbp at=10k
meas ac vbp_1mhz_pct find rvbp at=1meg
meas ac vcasn_10khz_pct find rvcasn at=10k
meas ac vcasn_1mhz_pct find rvcasn at=1meg
meas ac vcasp_10khz_pct find rvcasp at=10k
meas ac vcasp_1mhz_pct find rvcasp at=1meg
meas ac vcm_10khz_pct find rvcm at=10k
meas ac vcm_1mhz_pct find rvcm at=1meg
.endc
.end
