Atril regulation loop gain by double injection
.include ip/atril_wires.spice
.include ip/atril_pass.spice
.include ip/atril_tbuf.spice
.param vdd=1.8 iload=0.02 esr=0.01 vinject=1 iinject=0

* SUPPLY AND REFERENCE
vsup sup 0 dc {vdd}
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

* REGULATOR
* Wired as in atril_ldo, with fb opened between the divider (fb_div) and the error amplifier
* and the test buffer (fb), where the injection sources sit.
xbias vin 0 vbn vbp vcasn vcasp vcm pg atril_bias
xea vin 0 vref fb err vbn vbp vcasn vcasp vcm passoff pg atril_ea
xff vin 0 err gate vbn vcm ffoff passoff trim0 trim1 trim2 atril_ff
xpass vin 0 gate vout fb_div passoff atril_pass
xtbuf vin 0 atb atben sel0 sel1 fb err gate vcm vbn rstn atril_tbuf
xwires vin 0 err gate vcm vbn vbp vcasn vcasp atril_wires
vinj fb fb_div dc 0 ac {vinject}
iinj 0 fb dc 0 ac {iinject}

* OUTPUT CAPACITOR AND LOAD
cout vout cesr 1u
resr cesr 0 {esr}
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
save vout fb fb_div err gate vinj#branch
op
echo "vout_v = $&v(vout)"

* voltage injection
ac dec 40 100 100meg
let tv = -v(fb_div) / v(fb)
let ffgain = db(v(gate) / v(err))

* current injection
alterparam vinject=0
alterparam iinject=1
reset
ac dec 40 100 100meg
let ti = i(vinj) / (1 - i(vinj))

* Middlebrook: T = (Tv Ti - 1) / (Tv + Ti + 2)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let t_db = db(t)
let t_deg = 180 / pi * cph(t)
meas ac t_lf_db find t_db at=100
meas ac fc_hz when t_db=0 fall=1
meas ac phase_first_deg find t_deg when t_db=0 fall=1
meas ac phase_last_deg find t_deg when t_db=0 fall=last
* the flat loop gain above the ESR zero can cross unity more than once
let pm_deg = 180 + phase_first_deg
if phase_last_deg < phase_first_deg
  let pm_deg = 180 + phase_last_deg
end
echo "pm_deg = $&pm_deg"

* summing amplifier pole, from gate/err with every load in place
setplot ac1
meas ac ff_lf_db find ffgain at=1k
let ff_gain = 10^(ff_lf_db / 20)
echo "ff_gain = $&ff_gain"
let ffdrop = ffgain - ff_lf_db
meas ac ffpole_hz when ffdrop=-3
let ffpole_mhz = ffpole_hz / 1e6
echo "ffpole_mhz = $&ffpole_mhz"
.endc
.end
