Atril supply rejection
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0.02 esr=0.01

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
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
save vout vin xdut.vcm xdut.err xdut.gate
op
echo "vout_v = $&v(vout)"
ac dec 20 1k 10meg
let psr = db(v(vout)/v(vin))
let vcmr = mag(v(xdut.vcm)/v(vin))
let errr = mag(v(xdut.err)/v(vin))
meas ac psr_1mhz_db find psr at=1meg
meas ac psr_10khz_db find psr at=10k
meas ac vcm_ratio_1mhz find vcmr at=1meg
meas ac vcm_ratio_10khz find vcmr at=10k
meas ac err_ratio_1mhz find errr at=1meg
meas ac err_ratio_10khz find errr at=10k
.endc
.end
