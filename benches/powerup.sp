Atril power-up from a supply ramp, overshoot and settling
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0 trise=1e-6 settled=0

* SUPPLY AND REFERENCE
vsup sup 0 pwl(0 {settled*vdd} {trise} {vdd})
rsup sup vin 10m
vref0 ref0 0 1.2
rref ref0 vref 1k

* CONTROLS AT RESET VALUES
* The register's outputs follow the supply, so the trim bit that resets high is tied to vin.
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
resr cesr 0 10m
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

* TIMES
* end of the run and start of the settling window, read by the control block
vtend tend 0 {trise+200u}
vtlate tlate 0 {trise+100u}

.control
save vout tend tlate

* SETTLED OUTPUT
alterparam settled=1
reset
op
let vfinal = v(vout)
let tend = v(tend)
let tlate = v(tlate)

* RAMP FROM ZERO
* The output is watched for 200 us after the supply reaches its value. A step of 100 ns at most
* keeps the fast ramp and the loop's recovery resolved.
alterparam settled=0
reset
tran 10n $&op1.tend 0 100n
let late = time ge op1.tlate
meas tran vpeak max v(vout)
let overshoot_mv = 1000 * (vpeak - op1.vfinal)
let settle_pct = 100 * vecmax(late * abs(v(vout) - op1.vfinal)) / op1.vfinal
echo "vfinal_v = $&op1.vfinal"
echo "overshoot_mv = $&overshoot_mv"
echo "settle_pct = $&settle_pct"
.endc
.end
