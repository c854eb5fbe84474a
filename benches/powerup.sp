Atril power-up from a supply ramp, overshoot and settling
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0 trise=1e-6

* SUPPLY AND REFERENCE
vsup sup 0 pwl(0 0 {trise} {vdd})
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
* end of the run, start of the settling window and of the final value's window
vtend tend 0 {trise+200u}
vtlate tlate 0 {trise+100u}
vtfinal tfinal 0 {trise+180u}

.control
save vout tend tlate tfinal
op
let tend = v(tend)
let tlate = v(tlate)
let tfinal = v(tfinal)

* RAMP FROM ZERO
* The output is watched for 200 us after the supply reaches its value, and its final value is
* the mean of the last 20 us. The operating point at ss_cold and no load does not converge with
* the hold logic in, so the final value comes from the run itself. A step of 100 ns at most keeps
* the fast ramp and the loop's recovery resolved.
tran 10n $&op1.tend 0 100n
meas tran vfinal avg v(vout) from=$&op1.tfinal to=$&op1.tend
meas tran vpeak max v(vout)
let late = time ge op1.tlate
let overshoot_mv = 1000 * (vpeak - vfinal)
let settle_pct = 100 * vecmax(late * abs(v(vout) - vfinal)) / vfinal
echo "vfinal_v = $&vfinal"
echo "overshoot_mv = $&overshoot_mv"
echo "settle_pct = $&settle_pct"
.endc
.end
