Atril pass device and divider alone at the regulator's operating point
.include @HEADER@
.include @NETLIST@

* PORTS HELD AT THE REGULATOR'S OPERATING POINT
* Each held port reaches its source through a sense resistor that makes no noise. 10 uohm is
* small against every port; much less leaves the AC solution short of digits.
vvin vin 0 dc @V_VIN@ ac 0
vgate gate_held 0 dc @V_GATE@ ac 0
rs_gate gate gate_held 1e-5 noisy=0
vout out_held 0 dc @V_OUT@ ac 0
rs_out out out_held 1e-5 noisy=0
vfb fb_held 0 dc @V_FB@ ac 0
rs_fb fb fb_held 1e-5 noisy=0
vctl ctl0 0 0
rpassoff ctl0 passoff 1k

xpass vin 0 gate out fb passoff atril_pass

.control
set wr_singlescale
set wr_vecnames
foreach port vvin vgate vout vfb
  alter $port acmag=1
  ac @SWEEP@
  wrdata pass_$port i(vout) i(vfb) i(vgate)
  alter $port acmag=0
end

* NOISE CURRENTS INTO THE PORTS
* Every sense resistor goes to 1 mohm, so a port's noise voltage is the block's noise current
* times 1 mohm; the differences between ports give the currents' correlation.
destroy all
@NOISE_RUNS@

* V_SG AT THE REGULATION ROW'S TWO POINTS
* full load into out at the lowest input, and nothing beyond the divider's own current at the
* nominal one
alter vvin dc = @V_LOW@
dc vgate 0.2 @V_LOW@ 1m
wrdata dc_low_line i(vout)
destroy all
alter vvin dc = @V_NOMINAL@
dc vgate 0.2 @V_NOMINAL@ 1m
wrdata dc_nominal i(vout)
.endc
.end
