Atril load step
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 esr=0.01

* SUPPLY AND REFERENCE
vsup sup 0 dc {vdd} ac 1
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
* electronic load: a current sink that runs out of headroom below about 0.1 V; 1 V on
* profile stands for 1 A
vprofile profile 0 pwl(0 1m 20u 1m 20.1u 20m 60u 20m 60.1u 1m)
bload vout 0 i={v(profile) * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
save vout
tran 2n 100u 0 5n
set wr_singlescale
wrdata step.txt v(vout)
meas tran v_before_rise avg v(vout) from=15u to=20u
meas tran v_min_rise min v(vout) from=20u to=40u
meas tran v_max_rise max v(vout) from=20u to=40u
meas tran v_before_fall avg v(vout) from=55u to=60u
meas tran v_min_fall min v(vout) from=60u to=80u
meas tran v_max_fall max v(vout) from=60u to=80u
let excursion = v_before_rise - v_min_rise
if v_max_rise - v_before_rise > excursion
  let excursion = v_max_rise - v_before_rise
end
if v_max_fall - v_before_fall > excursion
  let excursion = v_max_fall - v_before_fall
end
if v_before_fall - v_min_fall > excursion
  let excursion = v_before_fall - v_min_fall
end
let excursion_mv = 1000 * excursion
echo "excursion_mv = $&excursion_mv"
.endc
.end
