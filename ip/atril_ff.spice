* atril_ff
.subckt atril_ff vin vss err gate vbn vcm ff_off pass_off

* CONTROL BUFFERS
xoffn ffb ff_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp ffb ff_off vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffn2 ffsw ffb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp2 ffsw ffb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpon pob pass_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpop pob pass_off vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpon2 poa pob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpop2 poa pob vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAIL BIAS
* The tail gate is fed from vbn through an RC of about 2 us, so the tail comes up slowly after
* start-up and after pass_off clears. The RC also filters vbn's supply ripple.
xtsw tsw pob vbn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrt tsw tailg vss sky130_fd_pr__res_high_po w=0.35 l=400
xct vss tailg vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=20 ad=72.5 as=79.75 pd=505.8 ps=556.38
* holds the tail off while pass_off is high
xtoff tailg poa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TAIL
* 15 bias units, 150 uA, in the multiplier's inversion level
xtail tail tailg vss vss sky130_fd_pr__nfet_01v8 w=150 l=1 nf=15 ad=23.2 as=23.2 pd=164.64 ps=164.64

* SUMMING PAIR
* W/L of 75 at 75 uA matches the bias unit's current density; degeneration of g_m R_S near 0.7
* keeps A_s near 3.5 and widens the input range
xrs1 tail s1 vss sky130_fd_pr__res_high_po w=1 l=0.8
xrs2 tail s2 vss sky130_fd_pr__res_high_po w=1 l=0.8
xm1 gate err s1 vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.5 nf=4 ad=5.438 as=8.156 pd=38.66 ps=57.99
xm2 vin b s2 vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.5 nf=4 ad=5.438 as=8.156 pd=38.66 ps=57.99

* LOAD
* 11 kohm sets the gate pole with the pass device's 2.4 pF and the swing with the tail
xrl vin gate vss sky130_fd_pr__res_high_po w=1 l=32.7

* FEED-FORWARD DIVIDER
* 2 uA from vin to vcm; alpha = R_F2/(R_F1 + R_F2) sets k = A_s alpha
xffsw swn ffsw vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrf1 swn b vss sky130_fd_pr__res_high_po w=0.35 l={lrf1}
xrf2 b vcm vss sky130_fd_pr__res_high_po w=0.35 l={lrf2}
* zero of the feed-forward path, against the quadrature residue of the gate pole and C_gd
xcff b swn b vss sky130_fd_pr__nfet_01v8 w={wcff} l=1 ad={0.29*wcff} as={0.29*wcff} pd={2*wcff+0.58} ps={2*wcff+0.58}

* WIRE ESTIMATES
cgate gate vss 20f
cb b vss 20f
.ends atril_ff
