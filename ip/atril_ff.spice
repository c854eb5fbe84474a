* atril_ff
.subckt atril_ff vin vss err gate vbn vcm ff_off pass_off

* CONTROL BUFFERS
xoffn ffb ff_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one gate only
xoffp ffb ff_off vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xoffn2 ffsw ffb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one gate only
xoffp2 ffsw ffb vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xpon pob pass_off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives two small gates
xpop pob pass_off vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xpon2 poa pob vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one gate only
xpop2 poa pob vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges

* TAIL BIAS
* The tail gate is fed from vbn through an RC of about 1.7 us, so the tail comes up slowly after
* start-up and after pass_off clears. The RC also filters vbn's supply ripple. The switch sits
* after the resistor because its gate is at vin: on the vbn side its overlap capacitance put
* 0.02% of the input ripple on the error amplifier's tail bias.
xrt vbn tsw vss sky130_fd_pr__res_high_po w=0.35 l=400 $ 400 kohm
xtsw tsw pob tailg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current
xct vss tailg vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=20 ad=72.5 as=79.75 pd=505.8 ps=556.38 $ 4.2 pF in inversion
xtoff tailg poa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off while pass_off is high

* TAIL
xtail tail tailg vss vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8 $ 18 bias units, 180 uA at tt, I_tail R_L of 1.3 V_sg at ss_cold

* SUMMING PAIR
* Degeneration of g_m R_S near 0.75 holds A_s near 3.5 with the pair in moderate inversion, and
* widens the input range for the imbalance of 20 mA at 1.65 V.
xrs1 tail s1 vss sky130_fd_pr__res_high_po w=1 l=0.8 $ 640 ohm
xrs2 tail s2 vss sky130_fd_pr__res_high_po w=1 l=0.8 $ 640 ohm, matches xrs1
xm1 gate err s1 vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.5 nf=4 ad=5.438 as=8.156 pd=38.66 ps=57.99 $ W/L 75 at 90 uA, near the bias unit's current density
xm2 vin b s2 vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.5 nf=4 ad=5.438 as=8.156 pd=38.66 ps=57.99 $ matches xm1, drains straight into vin

* LOAD
xrl vin gate vss sky130_fd_pr__res_high_po w=1 l=31.5 $ 10.6 kohm, gate pole of 5.7 MHz at ss_cold with the 2.7 pF pass gate

* FEED-FORWARD DIVIDER
* About 1.8 uA from vin to vcm. alpha = R_F2/(R_F1 + R_F2) = 0.049 gives k = A_s alpha near 0.17,
* centred on g_ds/g_m of the pass device (0.09 to 0.21 over the PSR rows' loads, inputs and corners).
xffsw swn ffsw vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm, small against R_F1
xrf1 swn b vss sky130_fd_pr__res_high_po w=0.35 l=485 $ R_F1, 485 kohm
xrf2 b vcm vss sky130_fd_pr__res_high_po w=0.35 l=24 $ R_F2, 25 kohm
* Zero of the feed-forward path against the quadrature residue of the gate pole and C_gd. Its size
* was set from the PSR at 1 MHz over the corners and the feed-forward screen at tt.
xcff b swn b vss sky130_fd_pr__nfet_01v8 w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ about 0.12 pF

* WIRE ESTIMATES
cgate gate vss 20f $ wire estimate, M1 drain to the block edge
cb b vss 20f $ wire estimate
.ends atril_ff
