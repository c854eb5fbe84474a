Atril bias start-up from a supply ramp
.param trise=1e-6

* SUPPLY
vsup sup 0 pwl(0 0 {trise} {vdd})
rsup sup vin 10m
vmeas vin vinb 0

xdut vinb 0 vbn vbp vcasn vcasp vcm pg atril_bias

* LOADS
* The regulator's gates: about 20 NMOS units on vbn, 4 PMOS units on vbp, cascode units on
* vcasn and vcasp, and the feed-forward divider on vcm.
vld ld 0 0.9
xlbn ld vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlbp ld vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xlcn 0 vcasn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 m=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlcp vin vcasp vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
xrdiv vin vcm 0 sky130_fd_pr__res_high_po w=0.35 l=215

* REFERENCE MIRROR
* one NMOS unit on vbn with its drain held at 0.9 V
vmir mir 0 0.9
xmir mir vbn 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* measurement time, trise + 20 us
vtm tm 0 {trise+20u}

.tran 20n {trise+21u}

.control
save vin vbn vbp vcm tm i(vmir) i(vmeas)
run
let tmeas = tm[0]
meas tran imir find i(vmir) at=$&tmeas
meas tran isup find i(vmeas) at=$&tmeas
meas tran vcmf find v(vcm) at=$&tmeas
meas tran vbnf find v(vbn) at=$&tmeas
meas tran vinf find v(vin) at=$&tmeas
meas tran vbpf find v(vbp) at=$&tmeas
let ibias_ua = -imir*1e6
let isup_ua = isup*1e6
let vin_vbp = vinf - vbpf
echo "ibias_ua = $&ibias_ua"
echo "isup_ua = $&isup_ua"
echo "vcm_v = $&vcmf"
echo "vbn_v = $&vbnf"
echo "vin_vbp_v = $&vin_vbp"
.endc
.end
