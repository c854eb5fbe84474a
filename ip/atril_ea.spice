* atril_ea
.subckt atril_ea vin vss inp inn out vbn vbp vcasn vcasp vcm pass_off pg

* TAIL
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ two bias units, 20 uA

* INPUT PAIR
xinp fold1 inp tail vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16 $ 100 um2 for flicker noise, W/L 16 near weak inversion; ABBA leaves three drain strips
xinn fold2 inn tail vss sky130_fd_pr__nfet_01v8 w=40 l=2.5 nf=4 ad=8.7 as=5.8 pd=61.74 ps=41.16 $ matches xinp

* FOLDING SOURCES
xtop1 fold1 vbp vin vin sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ 1.5 bias units, 15 uA, 5 uA left for the branch
xtop2 fold2 vbp vin vin sky130_fd_pr__pfet_01v8 w=30 l=1 nf=2 ad=4.35 as=8.7 pd=30.58 ps=61.16 $ matches xtop1

* PMOS CASCODES
xcasp1 mid1 vcasp fold1 vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ small drain on the output nodes
xcasp2 out vcasp fold2 vin sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xcasp1

* LEVEL SHIFT
* 5 uA through 60 kohm lifts the mirror's reference to about 1 V, where err must sit for the
* summing pair's headroom. A differential input leaves the left branch current unchanged, so this
* node stays quiet and serves as the return of the gain resistor.
xrlvl1 mid1 lvl1 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ 19.8 kohm units, 59 kohm in all
xrlvl2 lvl1 lvl2 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ interleaved with the gain units
xrlvl3 lvl2 diode vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ interleaved with the gain units

* RIPPLE BALANCE
* Supply ripple pulls a common-mode current out of the fold nodes' capacitance to ground, which the
* level-shift resistor would turn into ripple on err. An off PMOS drain on each branch node injects
* the opposite current from vin. L = 1 um, because an off device at 0.15 um leaks 0.1 uA at 85 C
* and its drain-induced leakage put 2% of the ripple on err.
xbal1 mid1 vin vin vin sky130_fd_pr__pfet_01v8 w=48 l=1 nf=2 ad=13.92 as=6.96 pd=97.16 ps=48.58 $ drains outside, width set on the drawn error amplifier over the three corners
xbal2 out vin vin vin sky130_fd_pr__pfet_01v8 w=48 l=1 nf=2 ad=13.92 as=6.96 pd=97.16 ps=48.58 $ matches xbal1

* NMOS CASCODE MIRROR
xcasn1 diode vcasn src1 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half unit at 5 uA
xcasn2 out vcasn src2 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xcasn1
xbot1 src1 diode vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ long for mirror accuracy at 5 uA
xbot2 src2 diode vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ matches xbot1

* GAIN RESISTOR
* A_EA = g_m R/2 with g_m of one input device. g_m follows 1/R_B of the bias, so the gain is a
* resistor ratio and stays near 17 at every corner.
xrgain1 out gain1 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ 19.8 kohm units, 178 kohm in all
xrgain2 gain1 gain2 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain3 gain2 gain3 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain4 gain3 gain4 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain5 gain4 gain5 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain6 gain5 gain6 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain7 gain6 gain7 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain8 gain7 gain8 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain9 gain8 mid1 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
.ends atril_ea
