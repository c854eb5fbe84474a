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
* 5 uA through 40 kohm lifts the mirror's reference to mid1, near the middle of the range where the
* loop holds err (0.68 V at ff_hot and no load to 1.05 V at ss_cold and 20 mA). A differential input
* leaves the left branch current unchanged, so this node stays quiet and serves as the return of
* the gain network. With the lag capacitor held, the regulation error is (err - mid1)/17.
xrlvl1 mid1 lvl1 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ 19.8 kohm units, 40 kohm in all
xrlvl2 lvl1 diode vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ interleaved with the gain units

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

* GAIN NETWORK
* A_EA = g_m R/2 with g_m of one input device. g_m follows 1/R_B of the bias, so the gain is a
* resistor ratio. Around the crossovers xclag shorts R2, R is R1 alone and A_EA stays near 17 at
* every corner. At DC R is R1 + R2 and the loop gain is three times higher.
xrgain1 out gain1 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ R1, 19.8 kohm units, 178 kohm in all
xrgain2 gain1 gain2 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain3 gain2 gain3 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain4 gain3 gain4 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain5 gain4 gain5 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain6 gain5 gain6 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain7 gain6 gain7 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain8 gain7 gain8 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrgain9 gain8 gmid vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ same unit as the level shift
xrlag1 gmid lag1 vss sky130_fd_pr__res_high_po_0p35 l=18.95 $ R2, 356 kohm in all
xrlag2 lag1 lag2 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag3 lag2 lag3 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag4 lag3 lag4 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag5 lag4 lag5 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag6 lag5 lag6 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag7 lag6 lag7 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag8 lag7 lag8 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag9 lag8 lag9 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag10 lag9 lag10 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag11 lag10 lag11 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag12 lag11 lag12 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag13 lag12 lag13 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag14 lag13 lag14 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag15 lag14 lag15 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag16 lag15 lag16 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag17 lag16 lag17 vss sky130_fd_pr__res_high_po_0p35 l=18.95
xrlag18 lag17 mid1 vss sky130_fd_pr__res_high_po_0p35 l=18.95
* xclag sits between two nodes near 1 V with at most 0.25 V across it, so it runs with its nwell
* on gmid, near flat band. A capacitor to vss would upset the balance of the fold nodes at 1 MHz.
xclag gmid mid1 gmid gmid sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=64 $ 20 to 40 pF over its bias

* HOLD SWITCH
* Shorts R2 and xclag while the loop is out of regulation, so the capacitor never winds up. At
* ss_cold gmid sits near 0.94 V, just above a pfet's threshold, so the switch sits in the nwell of
* gmid with no body effect. Off, its gate sits at vin and its overlap couples vin's ripple into
* the gain network: at 20 um err carried 0.4 to 0.8% of the input ripple.
xhold mid1 hsw gmid gmid sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ about 23 kohm at ss_cold and 1.65 V, 2 kohm at tt

* WINDOW ON FB
* A small pair steers its tail between inp and fb, and each drain is held up by a fixed share of
* the tail, mirrored from xwr: wa falls when fb is about 2% below inp (3/5 of the tail), wb when fb
* is about 4% above it (7/10). The upper side is wider because in the hold the no-load output at
* ff_hot sits about 1% high. In range both drains sit at vin with the pair in saturation, so only
* its overlap couples vin ripple onto fb: pfet diodes on the pair put 1% of the ripple on err.
xwt wtail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16 $ two units of 1 um, about 0.4 uA
xwr wr vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xwa wa inp wtail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion
xwb wb inn wtail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xwa
xwpr wr wr vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74 $ five fingers of 1 um
xwpa wa wr vin vin sky130_fd_pr__pfet_01v8 w=6 l=1 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32 $ six fingers, 3/5 of the tail
xwpb wb wr vin vin sky130_fd_pr__pfet_01v8 w=7 l=1 nf=7 ad=1.16 as=1.16 pd=10.32 ps=10.32 $ seven fingers, 7/10 of the tail
xwla wlo wa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwlp wlo wa vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwha whi wb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwhp whi wb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RAILS OF ERR
* elo rises when err falls below an nfet threshold, where the summing pair is off. ehi rises once
* err reaches about inp, which at 1.65 V input is above every regulated level and below the dropout
* rail: xeh compares err with a follower of inp, since on the window's own tail it latched the
* window low. xeh must not touch tmr directly: with tmr held low it charged tmr to ef at release.
xel elo out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xelp elo wr vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up from the window's mirror
xef vin inp ef vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same density as the window pair
xefs ef vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit
xeh eh out ef vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xehp eh wr vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak pull-up
xehn ehi eh vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xehq ehi eh vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* HOLD TIMER
* tmr charges from the window's mirror for at least 20 us and any of the hold conditions discharges
* it. Its capacitor goes to vin, so that tmr follows vin at 1 MHz. Nothing here loads vbp: every fF
* from vbp to a node other than vin puts about 0.1% of the input ripple on err.
xpgn pgb pg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpgp pgb pg vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtc tmr wr vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charging current
xtcap vin tmr vin vin sky130_fd_pr__pfet_01v8 w=8 l=5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ holds for at least 20 us
xrpo tmr pass_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrpg tmr pgb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrwl tmr wlo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrwh tmr whi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrel tmr elo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreh tmr ehi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi1n tmrb tmr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, tmr crosses slowly
xi1p tmrb tmr vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2n hsw tmrb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xi2p hsw tmrb vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends atril_ea
