Atril function from a supply ramp with buck ripple
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0.01 esr=0.01 ripple=0.02

* SUPPLY AND REFERENCE
* 10 us supply ramp with a 1 MHz triangle of 20 mV peak to peak on top, as a buck leaves it
vsup sup rip pwl(0 0 10u {vdd})
vrip rip 0 pulse({-ripple/2} {ripple/2} 0 0.5u 0.5u 0 1u)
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

xdut vin 0 vout vref atb ffoff passoff atben sel0 sel1 rstn atril_ldo

* OUTPUT CAPACITOR AND LOAD
cout vout cesr 1u
resr cesr 0 {esr}
* electronic load: a current sink that runs out of headroom below about 0.1 V; 1 V on
* profile stands for 1 A
vprofile profile 0 pwl(0 0 10u {iload})
bload vout 0 i={v(profile) * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
option reltol=1e-5
save vout vin
tran 1n 100u 0 2n
meas tran vout_v avg v(vout) from=80u to=100u
let vout_err_pct = 100 * abs(vout_v - 1.4) / 1.4
echo "vout_err_pct = $&vout_err_pct"

* 1 MHz component over the last 20 periods
linearize v(vout) v(vin)
let t = time
let window = (t ge 80e-6)
let phase = 2 * pi * 1e6 * t
let n = mean(window)
let out_ac = v(vout) - mean(window * v(vout)) / n
let in_ac = v(vin) - mean(window * v(vin)) / n
let out_c = mean(window * out_ac * cos(phase)) / n
let out_s = mean(window * out_ac * sin(phase)) / n
let in_c = mean(window * in_ac * cos(phase)) / n
let in_s = mean(window * in_ac * sin(phase)) / n
let ripple_db = 10 * log10((out_c^2 + out_s^2) / (in_c^2 + in_s^2))
echo "ripple_db = $&ripple_db"
.endc
.end
