Atril feed-forward screen
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0.02 esr=0.01 ffoff=0

* SUPPLY AND REFERENCE
vsup sup 0 dc {vdd} ac 1
rsup sup vin 10m
vref0 ref0 0 1.2
rref ref0 vref 1k

* CONTROLS
vctl ctl0 0 0
vffctl ffctl 0 {ffoff*vdd}
rffoff ffctl ffoff 1k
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
save vout vin xdut.err
op
ac dec 10 10 10meg
let psr = db(v(vout)/v(vin))
let errr = mag(v(xdut.err)/v(vin))
meas ac psr_on_db find psr at=1meg
meas ac err_ratio_1mhz find errr at=1meg
set wr_singlescale
wrdata psr_on.txt psr
alterparam ffoff=1
reset
op
ac dec 10 10 10meg
let psr = db(v(vout)/v(vin))
meas ac psr_off_db find psr at=1meg
wrdata psr_off.txt psr
let delta = psr_off_db - ac1.psr_on_db
echo "delta_db = $&delta"
.endc
.end
