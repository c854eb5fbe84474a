* atril_ea
.subckt atril_ea vin vss inp inn out vbn vbp vcasn vcasp

* TAIL
* two bias units, 20 uA, so each input device runs at 10 uA
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* INPUT PAIR
* 100 um2 a device keeps flicker noise near 15 uVrms; W/L of 16 holds weak to moderate inversion
xinp fold1 inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xinn fold2 inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* FOLDING SOURCES
* 1.5 bias units, 15 uA, leaving 5 uA in each cascode branch
xtop1 fold1 vbp vin vin sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16
xtop2 fold2 vbp vin vin sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16

* PMOS CASCODES
xcasp1 mid1 vcasp fold1 vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcasp2 out vcasp fold2 vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Level shift of the mirror's diode node. 5 uA through 60 kohm lifts it to about 1 V, where err must
* sit for the summing pair's headroom. The left branch current stays constant under a differential
* input, so this node is quiet and serves as the reference of the gain resistor.
xrlvl mid1 diode vss sky130_fd_pr__res_high_po w=0.35 l=60
* RIPPLE BALANCE
* Off PMOS drains on both branch nodes. Supply ripple pulls a common-mode current out of the fold
* nodes' capacitance to ground, and the level-shift resistor would turn it into ripple on err.
xbal1 mid1 vin vin vin sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58
xbal2 out vin vin vin sky130_fd_pr__pfet_01v8 w=32 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58

* NMOS CASCODE MIRROR
xcasn1 diode vcasn src1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xcasn2 out vcasn src2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* long devices for mirror accuracy at 5 uA
xbot1 src1 diode vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbot2 src2 diode vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58

* GAIN RESISTOR
* A_EA = g_m R/2; g_m tracks 1/R_B of the bias, so the gain is a resistor ratio
xrgain out mid1 vss sky130_fd_pr__res_high_po w=0.35 l=180

* WIRE ESTIMATE
cerr out vss 30f
.ends atril_ea
