Atril mode change and fast power-up
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0 esr=0.01 ramp=0

* SUPPLY AND REFERENCE
vsup sup 0 pwl(0 {(1-ramp)*vdd} 1u {vdd})
rsup sup vin 10m
vref0 ref0 0 1.2
rref ref0 vref 1k

* CONTROLS AT RESET VALUES
vctl ctl0 0 0
rffoff ctl0 ffoff 1k
vpassctl passctl 0 pwl(0 {(1-ramp)*vdd} 5u {(1-ramp)*vdd} 5.001u 0)
rpassoff passctl passoff 1k
rtben ctl0 atben 1k
rsel0 ctl0 sel0 1k
rsel1 ctl0 sel1 1k
rtrim0 ctl0 trim0 1k
rtrim1 ctl0 trim1 1k
rtrim2 vin trim2 1k
* rst_n is left undriven: the pull-down in the test buffer must hold it low

xdut vin 0 vout vref atb ffoff passoff atben sel0 sel1 rstn trim0 trim1 trim2 atril_ldo

* OUTPUT CAPACITOR AND LOAD
cout vout cesr 1u
resr cesr 0 {esr}
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
save vout rstn i(vsup)
tran 5n 400u 0 20n
meas tran vout_final avg v(vout) from=380u to=400u
meas tran vout_peak max v(vout) from=1u to=400u
meas tran iin_min min i(vsup) from=0 to=400u
let iin_peak_ma = -1000 * iin_min
let overshoot_mv = 1000 * (vout_peak - vout_final)
echo "iin_peak_ma = $&iin_peak_ma"
echo "overshoot_mv = $&overshoot_mv"

* recovery: last time the output is more than 1% above its final value
let recovery_us = 0
if overshoot_mv > 14
  let upper = vout_final + 0.014
  meas tran recovery_s when v(vout)=upper fall=last
  let recovery_us = 1e6 * recovery_s
end
echo "recovery_us = $&recovery_us"
meas tran rstn_v find v(rstn) at=400u
.endc
.end
