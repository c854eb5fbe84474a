Atril pass device off and released, overshoot and settling
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0 toff=50e-6

* SUPPLY AND REFERENCE
vsup sup 0 dc {vdd}
rsup sup vin 10m
vref0 ref0 0 1.2
rref ref0 vref 1k

* CONTROLS
* pass_off is set at 10 us and cleared toff later, with the register's 1 ns edges
vctl ctl0 0 0
rffoff ctl0 ffoff 1k
vpassctl passctl 0 pwl(0 0 10u 0 10.001u {vdd} {10u+toff} {vdd} {10.001u+toff} 0)
rpassoff passctl passoff 1k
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
resr cesr 0 10m
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

* TIMES
* release, start of the settling window and end of the run, read by the control block
vtrel trel 0 {10u+toff}
vtlate tlate 0 {10u+toff+100u}
vtend tend 0 {10u+toff+200u}

.control
save vout trel tlate tend
op
let vfinal = v(vout)
let trel = v(trel)
let tlate = v(tlate)
let tend = v(tend)
tran 10n $&op1.tend 0 100n
let after = time ge op1.trel
let late = time ge op1.tlate
let overshoot_mv = 1000 * (vecmax(after * v(vout)) - op1.vfinal)
let settle_pct = 100 * vecmax(late * abs(v(vout) - op1.vfinal)) / op1.vfinal
meas tran vlow min v(vout)
let drop_mv = 1000 * (op1.vfinal - vlow)
echo "vfinal_v = $&op1.vfinal"
echo "drop_mv = $&drop_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "settle_pct = $&settle_pct"
.endc
.end
