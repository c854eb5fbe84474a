Atril pass device and divider alone at the regulator's operating point
.include @HEADER@
.include @NETLIST@

* PORTS HELD AT THE REGULATOR'S OPERATING POINT
vvin vin 0 dc @V_VIN@ ac 0
vgate gate 0 dc @V_GATE@ ac 0
vout out 0 dc @V_OUT@ ac 0
vfb fb 0 dc @V_FB@ ac 0
vctl ctl0 0 0
rpassoff ctl0 passoff 1k

xpass vin 0 gate out fb passoff atril_pass

.control
set wr_singlescale
set wr_vecnames
op
print i(vout) i(vgate) i(vfb) > op.txt
foreach port vvin vgate vout vfb
  alter $port acmag=1
  ac @SWEEP@
  wrdata pass_$port i(vout) i(vfb) i(vgate)
  alter $port acmag=0
end
.endc
.end
