Atril summing stage device margins, schematic only
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0.02 esr=0.01

* SUPPLY AND REFERENCE
vsup sup 0 dc {vdd}
rsup sup vin 10m
vref0 ref0 0 1.2
rref ref0 vref 1k

* CONTROLS AT RESET VALUES
vctl ctl0 0 0
rffoff ctl0 ffoff 1k
rpassoff ctl0 passoff 1k
rtben ctl0 atben 1k
rsel0 ctl0 sel0 1k
rsel1 ctl0 sel1 1k
rrstn ctl0 rstn 1k
rtrim0 ctl0 trim0 1k
rtrim1 ctl0 trim1 1k
rtrim2 vin trim2 1k

xdut vin 0 vout vref atb ffoff passoff atben sel0 sel1 rstn trim0 trim1 trim2 atril_ldo

* OUTPUT CAPACITOR AND LOAD
cout vout cesr 1u
resr cesr 0 {esr}
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
op
let itail = 1e6 * @m.xdut.xff.xtail.msky130_fd_pr__nfet_01v8[id]
let i1 = 1e6 * @m.xdut.xff.xm1.msky130_fd_pr__nfet_01v8[id]
let i2 = @m.xdut.xff.xm2.msky130_fd_pr__nfet_01v8[id]
let swing = (v(vin) - v(xdut.gate)) * itail / i1
let m1_margin = @m.xdut.xff.xm1.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xff.xm1.msky130_fd_pr__nfet_01v8[vdsat]
let m2_margin = @m.xdut.xff.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xff.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let tail_margin = @m.xdut.xff.xtail.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xff.xtail.msky130_fd_pr__nfet_01v8[vdsat]
let gds_gm = @m.xdut.xpass.xpass.msky130_fd_pr__pfet_01v8[gds] / @m.xdut.xpass.xpass.msky130_fd_pr__pfet_01v8[gm]
echo "vout_v = $&v(vout)"
echo "gate_v = $&v(xdut.gate)"
echo "err_v = $&v(xdut.err)"
echo "tail_ua = $&itail"
echo "m1_ua = $&i1"
echo "swing_v = $&swing"
let swing_ratio = swing / (v(vin) - v(xdut.gate))
echo "swing_ratio = $&swing_ratio"
echo "m1_sat_margin_v = $&m1_margin"
echo "m2_sat_margin_v = $&m2_margin"
echo "tail_sat_margin_v = $&tail_margin"
echo "pass_gds_gm = $&gds_gm"
.endc
.end
