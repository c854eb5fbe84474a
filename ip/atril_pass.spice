* atril_pass
.subckt atril_pass vin vss gate out fb pass_off

* PASS DEVICE
* W = 2432 um, L = 0.15 um, 608 fingers of 4 um, from the gm/ID sweeps of scripts/gmid.py.
* Drive binds: 20 mA at ss_cold, V_sd = 0.25 V needs 8.22 uA/um, reached at V_sg = 1.15 V.
* Saturation at V_sd = 0.35 V alone would need 1972 um (ff_hot), and leakage allows up to 3105 um.
* At 20 mA (8.22 uA/um):
*   corner    V_sg at V_sd 0.25/0.35 V   g_m/I_D   g_ds/g_m   |V_th|   V_ov   (V_sd = 0.35 V)
*   tt        0.979 / 0.962 V            7.8 /V    0.151      0.689    0.273
*   ss_cold   1.150 / 1.137 V            8.9 /V    0.113      0.899    0.238
*   ff_hot    0.797 / 0.774 V            6.8 /V    0.208      0.456    0.318
* Off-state leakage at V_sg = 0, V_sd = 0.55 V is 2.8 pA/um at tt, 0.006 pA/um at ss_cold and
* 1.61 nA/um at ff_hot. That is 3.9 uA for the device at ff_hot, and four times it (15.7 uA) stays
* below the divider current.
* Drawn as eight rows of 76 fingers, sources outermost, with a shorted dummy finger at each row end.
xpass out gate vin vin sky130_fd_pr__pfet_01v8 w=2432 l=0.15 nf=608 ad=352.64 as=361.92 pd=2608.32 ps=2676.96

* OUTPUT DIVIDER
* Seven equal 10 kohm units carry 20 uA at 1.4 V and set fb to 6/7 of out. The 1.41 um width
* keeps the unit mismatch small, and 42.2 um of length gives 10.0 kohm at tt. The units are
* interdigitated with xrtop in the middle, and out is taken at the out pin.
xrtop out fb vss sky130_fd_pr__res_high_po_1p41 l=42.2
xrbot1 fb n1 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xrbot2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xrbot3 n2 n3 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xrbot4 n3 n4 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xrbot5 n4 n5 vss sky130_fd_pr__res_high_po_1p41 l=42.2
xrbot6 n5 vss vss sky130_fd_pr__res_high_po_1p41 l=42.2

* PASS-OFF SWITCH
* 32 um gives 130 ohm at ss_cold, 1.65 V, and even fingers keep its drain small on the gate node
xoff gate pass_offb vin vin sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
* near-minimum inverter, since it drives only the switch gate
xinvp pass_offb pass_off vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinvn pass_offb pass_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends atril_pass
