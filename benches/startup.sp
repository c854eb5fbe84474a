Atril bias start-up
.param trise=1e-6
vin vin 0 dc {vdd}
x1 vin 0 vbn vbp vcasn vcasp vcm atril_bias
xm1 d1 g1 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=1 as=1 pd=1 ps=1
vg g1 0 0.5
vd d1 0 0.9
.control
op
let t = {trise}
echo "ibias_ua = $&t"
.endc
.end
