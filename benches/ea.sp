Atril error amplifier in open loop at the regulator's operating point
.include ip/atril_wires.spice
.param vdd=1.8 iload=0.02 esr=0.01

* SUPPLY AND REFERENCE
vsup sup 0 dc {vdd} ac 0
rsup sup vin 10m
vref0 ref0 0 1.2
rref ref0 vref 1k

* FEEDBACK CLOSED AT DC ONLY
* The loop sets err where the regulator holds it at this load and input, so the summing pair
* loading err is in its real region. Above 1 Hz fb is driven through the divider's Thevenin
* resistance and the divider is cut off.
lfb fb_div fb 1meg
vfb0 fb0 0 dc 0 ac 1
cfb fb0 fbc 1
rfb fbc fb 8.57k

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

* BLOCKS
* err drives the summing amplifier and the test buffer's mux
xbias vin 0 vbn vbp vcasn vcasp vcm pg atril_bias
xea vin 0 vref fb err vbn vbp vcasn vcasp vcm passoff pg atril_ea
xff vin 0 err gate vbn vcm ffoff passoff trim0 trim1 trim2 atril_ff
xpass vin 0 gate vout fb_div passoff atril_pass
xtbuf vin 0 atb atben sel0 sel1 fb err gate vcm vbn rstn atril_tbuf
xwires vin 0 err gate vcm vbn vbp vcasn vcasp atril_wires
catb atb 0 20p
ratb atb 0 10meg

* OUTPUT CAPACITOR AND LOAD
cout vout cesr 1u
resr cesr 0 {esr}
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}

.control
save err vin vout
op
echo "err_v = $&v(err)"
echo "vout_v = $&v(vout)"
ac dec 20 10 100meg
let gain = -v(err)
let gain_db = db(gain)
meas ac ea_dc_gain_db find gain_db at=10
let ea_dc_gain = 10^(ea_dc_gain_db / 20)
echo "ea_dc_gain = $&ea_dc_gain"

* gain in the band of the loop's crossovers, well below the output pole
meas ac ea_gain_db find gain_db at=300k
let ea_gain = 10^(ea_gain_db / 20)
let drop = gain_db - ea_gain_db
meas ac ea_pole_hz when drop=-3 cross=last
let ea_pole_mhz = ea_pole_hz / 1e6
echo "ea_gain = $&ea_gain"
echo "ea_pole_mhz = $&ea_pole_mhz"

* supply ripple at err, inputs quiet
alter vfb0 ac=0
alter vsup ac=1
ac dec 20 1k 10meg
let ripple = mag(v(err) / v(vin))
meas ac err_ratio_10khz find ripple at=10k
meas ac err_ratio_1mhz find ripple at=1meg
.endc
.end
