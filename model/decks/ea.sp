Atril error amplifier alone at the regulator's operating point
.include @HEADER@
.include @NETLIST@

* PORTS HELD AT THE REGULATOR'S OPERATING POINT
* Each held port reaches its source through a sense resistor that makes no noise. 10 uohm is
* small against every port; much less leaves the AC solution short of digits.
vvin vin 0 dc @V_VIN@ ac 0
vref0 ref0 0 1.2
rref ref0 vref 1k
vfb fb_held 0 dc @V_FB@ ac 0
rs_fb fb fb_held 1e-5 noisy=0
verr err_held 0 dc @V_ERR@ ac 0
rs_err err err_held 1e-5 noisy=0
vvbn vbn_held 0 dc @V_VBN@ ac 0
rs_vbn vbn vbn_held 1e-5 noisy=0
vvbp vbp_held 0 dc @V_VBP@ ac 0
rs_vbp vbp vbp_held 1e-5 noisy=0
vvcasn vcasn_held 0 dc @V_VCASN@ ac 0
rs_vcasn vcasn vcasn_held 1e-5 noisy=0
vvcasp vcasp_held 0 dc @V_VCASP@ ac 0
rs_vcasp vcasp vcasp_held 1e-5 noisy=0

* vcm and the controls feed gates only, so they are held without sensing
vvcm vcm 0 dc @V_VCM@ ac 0
rpassoff 0 passoff 1k
rpg vin pg 1k

xea vin 0 vref fb err vbn vbp vcasn vcasp vcm passoff pg atril_ea

.control
set wr_singlescale
set wr_vecnames
foreach port vvin vfb verr vvbn vvbp vvcasn vvcasp
  alter $port acmag=1
  ac @SWEEP@
  wrdata ea_$port i(vfb) i(verr) i(vvbn) i(vvbp) i(vvcasn) i(vvcasp)
  alter $port acmag=0
end

* NOISE CURRENTS INTO THE PORTS
* Every sense resistor goes to 1 mohm, so a port's noise voltage is the block's noise current
* times 1 mohm; the differences between ports give the currents' correlation.
destroy all
@NOISE_RUNS@
.endc
.end
