Atril feed-forward zero capacitor and trim switches, schematic only
.include ip/atril_ldo.spice
.include ip/atril_wires.spice
.param vdd=1.8 iload=0.02 esr=0.01 code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}

* SUPPLY AND REFERENCE
vsup sup 0 dc {vdd}
rsup sup vin 10m
vref0 ref0 0 1.2
rref ref0 vref 1k

* CONTROLS
* The register's outputs swing to vin, so each trim bit follows vin when it is set.
vctl ctl0 0 0
rffoff ctl0 ffoff 1k
rpassoff ctl0 passoff 1k
rtben ctl0 atben 1k
rsel0 ctl0 sel0 1k
rsel1 ctl0 sel1 1k
rrstn ctl0 rstn 1k
etrim0 trimc0 0 vin 0 {bit0}
etrim1 trimc1 0 vin 0 {bit1}
etrim2 trimc2 0 vin 0 {bit2}
rtrim0 trimc0 trim0 1k
rtrim1 trimc1 trim1 1k
rtrim2 trimc2 trim2 1k

xdut vin 0 vout vref atb ffoff passoff atben sel0 sel1 rstn trim0 trim1 trim2 atril_ldo

* OUTPUT CAPACITOR AND LOAD
cout vout cesr 1u
resr cesr 0 {esr}
* electronic load: a current sink that runs out of headroom below about 0.1 V
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
save vout xdut.xff.swn xdut.xff.b xdut.xff.rf1_4 xdut.xff.rf1_12 xdut.xff.rf1_28

* ZERO CAPACITOR AT THE RESET CODE
* Source, drain and nwell sit on b, so the whole gate capacitance lies across R_F1.
op
let cff_ff = @m.xdut.xff.xcff.msky130_fd_pr__pfet_01v8[cgg] * 1e15
let cff_bias_v = v(xdut.xff.swn) - v(xdut.xff.b)
let b_v = v(xdut.xff.b)
echo "vout_v = $&v(vout)"
echo "cff_ff = $&cff_ff"
echo "cff_bias_v = $&cff_bias_v"
echo "b_v = $&b_v"

* TRIM SWITCHES, ALL ON
* Each on-resistance is the switch's drop over its current, so the diffusion resistance counts.
* It is also given as a share of its own segment. Units are equal, so the ratio of the switch's
* drop to the drop over the 27 fixed units, times 27 over the segment's units, needs no absolute
* resistance.
alterparam code = 7
reset
op
let fixed_v = v(xdut.xff.rf1_28) - v(xdut.xff.b)
let drop0_v = v(xdut.xff.swn) - v(xdut.xff.rf1_4)
let drop1_v = v(xdut.xff.rf1_4) - v(xdut.xff.rf1_12)
let drop2_v = v(xdut.xff.rf1_12) - v(xdut.xff.rf1_28)
let ron_trim0_ohm = drop0_v / abs(@m.xdut.xff.xtrim0.msky130_fd_pr__pfet_01v8[id])
let ron_trim1_ohm = drop1_v / abs(@m.xdut.xff.xtrim1.msky130_fd_pr__pfet_01v8[id])
let ron_trim2_ohm = drop2_v / abs(@m.xdut.xff.xtrim2.msky130_fd_pr__pfet_01v8[id])
let ron_trim0_pct = 100 * drop0_v / fixed_v * 27 / 4
let ron_trim1_pct = 100 * drop1_v / fixed_v * 27 / 8
let ron_trim2_pct = 100 * drop2_v / fixed_v * 27 / 16
echo "ron_trim0_ohm = $&ron_trim0_ohm"
echo "ron_trim1_ohm = $&ron_trim1_ohm"
echo "ron_trim2_ohm = $&ron_trim2_ohm"
echo "ron_trim0_pct = $&ron_trim0_pct"
echo "ron_trim1_pct = $&ron_trim1_pct"
echo "ron_trim2_pct = $&ron_trim2_pct"

* Lowest switch source, that of the 16-unit segment at code 0
alterparam code = 0
reset
op
let trim2_source_drop_v = v(vin) - v(xdut.xff.rf1_12)
echo "trim2_source_drop_v = $&trim2_source_drop_v"
.endc
.end
