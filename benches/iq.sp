Atril quiescent current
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
catb atb 0 20p
ratb atb 0 10meg

.control
save vout i(vsup)
tran 10n 100u
meas tran i_supply avg i(vsup) from=80u to=100u
meas tran vout_v avg v(vout) from=80u to=100u
let iq_ua = -1e6 * i_supply
echo "iq_ua = $&iq_ua"
.endc
.end
