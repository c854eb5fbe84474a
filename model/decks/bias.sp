Atril bias alone at the regulator's operating point
.include @HEADER@
.include @NETLIST@
.include @ROOT@/ip/atril_wires.spice

* PORTS HELD AT THE REGULATOR'S OPERATING POINT
vvin vin 0 dc @V_VIN@ ac 0
vvcm vcm 0 dc @V_VCM@ ac 0
vvbn vbn 0 dc @V_VBN@ ac 0
vvbp vbp 0 dc @V_VBP@ ac 0
vvcasn vcasn 0 dc @V_VCASN@ ac 0
vvcasp vcasp 0 dc @V_VCASP@ ac 0

xbias vin 0 vbn vbp vcasn vcasp vcm atril_bias

* WIRES OF THE REFERENCE LINES
xwires vin 0 0 0 vcm vbn vbp vcasn vcasp atril_wires

.control
set wr_singlescale
set wr_vecnames
op
print i(vvcm) i(vvbn) > op.txt
foreach port vvin vvcm vvbn vvbp vvcasn vvcasp
  alter $port acmag=1
  ac @SWEEP@
  wrdata bias_$port i(vvcm) i(vvbn) i(vvbp) i(vvcasn) i(vvcasp)
  alter $port acmag=0
end
.endc
.end
