Atril regulator at its operating point, reference for the model
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/atril_ldo.spice
.include @ROOT@/ip/atril_wires.spice
.param iload=@ILOAD@ esr=@ESR@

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
bload vout 0 i={iload * (1 - exp(-max(v(vout), 0) / 0.05))}
catb atb 0 20p
ratb atb 0 10meg

.control
set wr_singlescale
set wr_vecnames
op
print v(vin) v(vout) v(xdut.fb) v(xdut.err) v(xdut.gate) v(xdut.vcm) v(xdut.vbn) v(xdut.vbp) v(xdut.vcasn) v(xdut.vcasp) > op.txt
ac @SWEEP@
wrdata ac.txt v(vin) v(vout) v(xdut.gate) v(xdut.err) v(xdut.vcm) v(xdut.fb) v(xdut.vbn) v(xdut.vbp) v(xdut.vcasn) v(xdut.vcasp) v(xdut.xff.b)
noise v(vout) vsup @NOISE_SWEEP@
print onoise_total > noise.txt
setplot noise1
wrdata noise_out onoise_spectrum
.endc
.end
