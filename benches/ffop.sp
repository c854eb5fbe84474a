Atril summing stage operating point
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0.02 esr=0.01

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

xdut vin 0 vout vref atb ffoff passoff atben sel0 sel1 rstn trim0 trim1 trim2 atril_ldo

* OUTPUT CAPACITOR AND LOAD
cout vout cesr 1u
resr cesr 0 {esr}
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
op
* NODE VOLTAGES ONLY
* The pair's sources each feed the tail through one equal R_S unit, so the drops across them
* give the split of the tail current without a device probe.
let drop1 = v(xdut.xff.s1) - v(xdut.xff.tail)
let drop2 = v(xdut.xff.s2) - v(xdut.xff.tail)
let swing_ratio = (drop1 + drop2) / drop1
echo "vout_v = $&v(vout)"
echo "gate_v = $&v(xdut.gate)"
echo "err_v = $&v(xdut.err)"
echo "swing_ratio = $&swing_ratio"
.endc
.end
