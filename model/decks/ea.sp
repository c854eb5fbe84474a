Atril error amplifier alone at the regulator's operating point
.include @HEADER@
.include @NETLIST@

* PORTS HELD AT THE REGULATOR'S OPERATING POINT
vvin vin 0 dc @V_VIN@ ac 0
vref0 ref0 0 1.2
rref ref0 vref 1k
vfb fb 0 dc @V_FB@ ac 0
verr err 0 dc @V_ERR@ ac 0
vvbn vbn 0 dc @V_VBN@ ac 0
vvbp vbp 0 dc @V_VBP@ ac 0
vvcasn vcasn 0 dc @V_VCASN@ ac 0
vvcasp vcasp 0 dc @V_VCASP@ ac 0

xea vin 0 vref fb err vbn vbp vcasn vcasp atril_ea

.control
set wr_singlescale
set wr_vecnames
op
print i(verr) i(vfb) > op.txt
foreach port vvin vfb verr vvbn vvbp vvcasn vvcasp
  alter $port acmag=1
  ac @SWEEP@
  wrdata ea_$port i(vfb) i(verr) i(vvbn) i(vvbp) i(vvcasn) i(vvcasp)
  alter $port acmag=0
end
.endc
.end
