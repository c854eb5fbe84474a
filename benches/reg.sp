Atril regulation
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0 esr=0.01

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
save vout
* no load at 1.8 V is the reference of every deviation
alterparam vdd=1.8
alterparam iload=0
reset
op
let v_ref = v(vout)
alterparam vdd=1.65
alterparam iload=0.02
reset
op
let v_full = v(vout)
alterparam iload=0
reset
op
let v_low = v(vout)
alterparam vdd=1.95
reset
op
let v_high = v(vout)
let dev = 100 * abs(op2.v_full - op1.v_ref) / op1.v_ref
let dev_low = 100 * abs(op3.v_low - op1.v_ref) / op1.v_ref
let dev_high = 100 * abs(op4.v_high - op1.v_ref) / op1.v_ref
let noload = dev_low
if dev_high > dev_low
  let noload = dev_high
end
let abs_dev = 100 * abs(op1.v_ref - 1.4) / 1.4
echo "vout_1v8_noload_v = $&op1.v_ref"
echo "vout_1v8_dev_pct = $&abs_dev"
echo "vout_1v65_20ma_v = $&op2.v_full"
echo "vout_1v65_noload_v = $&op3.v_low"
echo "vout_1v95_noload_v = $&op4.v_high"
echo "dev_pct = $&dev"
echo "noload_dev_pct = $&noload"
.endc
.end
