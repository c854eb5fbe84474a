Atril bias alone at the regulator's operating point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/atril_wires.spice

* PORTS HELD AT THE REGULATOR'S OPERATING POINT
* Each held port reaches its source through a sense resistor that makes no noise. 10 uohm is
* small against every port; much less leaves the AC solution short of digits.
vvin vin 0 dc @V_VIN@ ac 0
vvcm vcm_held 0 dc @V_VCM@ ac 0
rs_vcm vcm vcm_held 1e-5 noisy=0
vvbn vbn_held 0 dc @V_VBN@ ac 0
rs_vbn vbn vbn_held 1e-5 noisy=0
vvbp vbp_held 0 dc @V_VBP@ ac 0
rs_vbp vbp vbp_held 1e-5 noisy=0
vvcasn vcasn_held 0 dc @V_VCASN@ ac 0
rs_vcasn vcasn vcasn_held 1e-5 noisy=0
vvcasp vcasp_held 0 dc @V_VCASP@ ac 0
rs_vcasp vcasp vcasp_held 1e-5 noisy=0

xbias vin 0 vbn vbp vcasn vcasp vcm pg atril_bias

* WIRES OF THE REFERENCE LINES
xwires vin 0 0 0 vcm vbn vbp vcasn vcasp atril_wires

.control
set wr_singlescale
set wr_vecnames
foreach port vvin vvcm vvbn vvbp vvcasn vvcasp
  alter $port acmag=1
  ac @SWEEP@
  wrdata bias_$port i(vvcm) i(vvbn) i(vvbp) i(vvcasn) i(vvcasp)
  alter $port acmag=0
end

* NOISE CURRENTS INTO THE PORTS
* Every sense resistor goes to 1 mohm, so a port's noise voltage is the block's noise current
* times 1 mohm; the differences between ports give the currents' correlation.
destroy all
@NOISE_RUNS@
.endc
.end
