Atril summing amplifier alone at the regulator's operating point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/atril_wires.spice

* PORTS HELD AT THE REGULATOR'S OPERATING POINT
* Each held port reaches its source through a sense resistor that makes no noise. 10 uohm is
* small against every port; much less leaves the AC solution short of digits.
vvin vin 0 dc @V_VIN@ ac 0
verr err_held 0 dc @V_ERR@ ac 0
rs_err err err_held 1e-5 noisy=0
vgate gate_held 0 dc @V_GATE@ ac 0
rs_gate gate gate_held 1e-5 noisy=0
vvcm vcm_held 0 dc @V_VCM@ ac 0
rs_vcm vcm vcm_held 1e-5 noisy=0
vvbn vbn_held 0 dc @V_VBN@ ac 0
rs_vbn vbn vbn_held 1e-5 noisy=0
vfb fb_held 0 dc @V_FB@ ac 0
rs_fb fb fb_held 1e-5 noisy=0

* CONTROLS
vctl ctl0 0 0
rffoff ctl0 ffoff 1k
rpassoff ctl0 passoff 1k
rtben ctl0 atben 1k
rsel0 ctl0 sel0 1k
rsel1 ctl0 sel1 1k
rrstn ctl0 rstn 1k
* trim bits at the reset code (4); the code loop below sets them one code at a time
vtrim0 trimc0 0 dc 0
vtrim1 trimc1 0 dc 0
vtrim2 trimc2 0 dc @V_VIN@
rtrim0 trimc0 trim0 1k
rtrim1 trimc1 trim1 1k
rtrim2 trimc2 trim2 1k

xff vin 0 err gate vbn vcm ffoff passoff trim0 trim1 trim2 atril_ff

* MUX AND THE WIRES OF ERR AND GATE
* The mux loads fb, err, gate, vcm and vbn, so its currents count with the summing amplifier's.
xtbuf vin 0 atb atben sel0 sel1 fb err gate vcm vbn rstn atril_tbuf
catb atb 0 20p
ratb atb 0 10meg
xwires vin 0 err gate 0 0 0 0 0 atril_wires

.control
set wr_singlescale
set wr_vecnames
foreach port vvin verr vgate vvcm vvbn vfb
  alter $port acmag=1
  ac @SWEEP@
  wrdata ff_$port i(vfb) i(verr) i(vgate) i(vvcm) i(vvbn) v(xff.b)
  alter $port acmag=0
end

* TRIM CODES
* Every port again at each code but the reset code, which the runs above already hold.
foreach code 0 1 2 3 5 6 7
  let bit0 = $code - 2 * floor($code / 2)
  let bit1 = floor($code / 2) - 2 * floor($code / 4)
  let bit2 = floor($code / 4)
  let level0 = bit0 * @V_VIN@
  let level1 = bit1 * @V_VIN@
  let level2 = bit2 * @V_VIN@
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  foreach port vvin verr vgate vvcm vvbn vfb
    alter $port acmag=1
    ac @SWEEP@
    wrdata ff_{$port}_code{$code} i(vfb) i(verr) i(vgate) i(vvcm) i(vvbn) v(xff.b)
    alter $port acmag=0
  end
end
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = @V_VIN@

* NOISE CURRENTS INTO THE PORTS
* Every sense resistor goes to 1 mohm, so a port's noise voltage is the block's noise current
* times 1 mohm; the differences between ports give the currents' correlation.
destroy all
@NOISE_RUNS@
.endc
.end
