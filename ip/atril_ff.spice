* atril_ff
.subckt atril_ff vin vss err gate vbn vcm ff_off pass_off ff_trim0 ff_trim1 ff_trim2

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
* The tail gate is fed from vbn through an RC of about 1.5 us, so the tail comes up slowly after
* start-up and after pass_off clears. The RC also filters vbn's supply ripple. The switch sits
* after the resistor because its gate is at vin: on the vbn side its overlap capacitance put
* 0.02% of the input ripple on the error amplifier's tail bias.
xrt1 vbn rt1 vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit, 354 kohm in all
xrt2 rt1 rt2 vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit
xrt3 rt2 rt3 vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit
xrt4 rt3 rt4 vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit
xrt5 rt4 rt5 vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit
xrt6 rt5 rt6 vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit
xrt7 rt6 rt7 vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit
xrt8 rt7 rt8 vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit
xrt9 rt8 rt9 vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit
xrt10 rt9 tsw vss sky130_fd_pr__res_high_po_0p35 l=34.65 $ R_T unit
xtsw tsw pob tailg vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ carries no DC current
xct vss tailg vss vss sky130_fd_pr__nfet_01v8 w=500 l=1 nf=20 ad=72.5 as=79.75 pd=505.8 ps=556.38 $ 4.2 pF in inversion
xtoff tailg poa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tail off while pass_off is high

* TAIL
xtail tail tailg vss vss sky130_fd_pr__nfet_01v8 w=180 l=1 nf=18 ad=26.1 as=29.0 pd=185.22 ps=205.8 $ 18 bias units, 180 uA at tt, I_tail R_L of 1.3 V_sg at ss_cold

* SUMMING PAIR
* Degeneration of g_m R_S near 0.75 holds A_s near 3.5 with the pair in moderate inversion, and
* widens the input range for the imbalance of 20 mA at 1.65 V.
xrs1 tail s1 vss sky130_fd_pr__res_high_po_1p41 l=1.42 $ 605 ohm
xrs2 tail s2 vss sky130_fd_pr__res_high_po_1p41 l=1.42 $ matches xrs1
xm1 gate err s1 vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.5 nf=4 ad=5.438 as=10.875 pd=38.66 ps=77.32 $ W/L 75 at 90 uA, near the bias unit's current density
xm2 vin b s2 vss sky130_fd_pr__nfet_01v8 w=37.5 l=0.5 nf=4 ad=5.438 as=10.875 pd=38.66 ps=77.32 $ matches xm1, drains straight into vin

* LOAD
xrl1 vin rl1 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_L unit, 10.4 kohm in all: gate pole near 5.8 MHz at ss_cold with the 2.7 pF pass gate
xrl2 rl1 rl2 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_L unit
xrl3 rl2 rl3 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_L unit
xrl4 rl3 rl4 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_L unit
xrl5 rl4 rl5 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_L unit
xrl6 rl5 rl6 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_L unit
xrl7 rl6 rl7 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_L unit
xrl8 rl7 rl8 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_L unit
xrl9 rl8 gate vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_L unit

* TRIM DECODE
* Each bit set shorts its R_F1 segment, so k rises with the code.
xtrn0 trimb0 ff_trim0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one switch gate
xtrp0 trimb0 ff_trim0 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xtrn1 trimb1 ff_trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one switch gate
xtrp1 trimb1 ff_trim1 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges
xtrn2 trimb2 ff_trim2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one switch gate
xtrp2 trimb2 ff_trim2 vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for equal edges

* FEED-FORWARD DIVIDER
* About 1.9 uA from vin to vcm at the reset code. alpha = R_F2/(R_F1 + R_F2) = 2/41 gives k = A_s alpha
* near 0.17, centred on g_ds/g_m of the pass device (0.09 to 0.21 over the PSR rows' loads, inputs
* and corners). The trim takes R_F1 from 55 units at code 0 down to 27 at code 7 in steps of 4, so k
* runs from 0.72 to 1.41 times its reset value.
xffsw swn ffsw vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ a few kohm, small against R_F1
xrf1_1 swn rf1_1 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit, 11.2 kohm at tt; units 1 to 4 are the segment of ff_trim0
xrf1_2 rf1_1 rf1_2 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_3 rf1_2 rf1_3 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_4 rf1_3 rf1_4 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_5 rf1_4 rf1_5 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ units 5 to 12, segment of ff_trim1
xrf1_6 rf1_5 rf1_6 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_7 rf1_6 rf1_7 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_8 rf1_7 rf1_8 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_9 rf1_8 rf1_9 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_10 rf1_9 rf1_10 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_11 rf1_10 rf1_11 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_12 rf1_11 rf1_12 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_13 rf1_12 rf1_13 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ units 13 to 28, segment of ff_trim2
xrf1_14 rf1_13 rf1_14 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_15 rf1_14 rf1_15 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_16 rf1_15 rf1_16 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_17 rf1_16 rf1_17 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_18 rf1_17 rf1_18 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_19 rf1_18 rf1_19 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_20 rf1_19 rf1_20 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_21 rf1_20 rf1_21 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_22 rf1_21 rf1_22 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_23 rf1_22 rf1_23 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_24 rf1_23 rf1_24 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_25 rf1_24 rf1_25 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_26 rf1_25 rf1_26 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_27 rf1_26 rf1_27 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_28 rf1_27 rf1_28 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_29 rf1_28 rf1_29 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ units 29 to 55, fixed
xrf1_30 rf1_29 rf1_30 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_31 rf1_30 rf1_31 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_32 rf1_31 rf1_32 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_33 rf1_32 rf1_33 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_34 rf1_33 rf1_34 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_35 rf1_34 rf1_35 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_36 rf1_35 rf1_36 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_37 rf1_36 rf1_37 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_38 rf1_37 rf1_38 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_39 rf1_38 rf1_39 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_40 rf1_39 rf1_40 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_41 rf1_40 rf1_41 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_42 rf1_41 rf1_42 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_43 rf1_42 rf1_43 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_44 rf1_43 rf1_44 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_45 rf1_44 rf1_45 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_46 rf1_45 rf1_46 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_47 rf1_46 rf1_47 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_48 rf1_47 rf1_48 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_49 rf1_48 rf1_49 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_50 rf1_49 rf1_50 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_51 rf1_50 rf1_51 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_52 rf1_51 rf1_52 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_53 rf1_52 rf1_53 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_54 rf1_53 rf1_54 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf1_55 rf1_54 b vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F1 unit
xrf2_1 b rf2_1 vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F2 unit, the same as R_F1's, 22.4 kohm in all
xrf2_2 rf2_1 vcm vss sky130_fd_pr__res_high_po_0p35 l=10.3 $ R_F2 unit

* TRIM SWITCHES
* The segments sit at the vin end, so every source is within 0.25 V of vin and each switch has
* at least 1.3 V of V_sg at ss_cold and 1.65 V. A switch at the vcm end would be off there.
xtrim0 rf1_4 trimb0 swn vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1 kohm at ss_cold and 1.65 V, 2.2% of its segment
xtrim1 rf1_12 trimb1 rf1_4 vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1.1% of its segment
xtrim2 rf1_28 trimb2 rf1_12 vin sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 0.6% of its segment

* FEED-FORWARD ZERO
* Zero of k against the quadrature residue of the gate pole and C_gd, sized from the PSR at 1 MHz over
* the corners and the feed-forward screen at tt. It spans all of R_F1, so the quadrature part of k,
* A_s omega R_F2 C, does not move with the trim code. The pfet is held in accumulation, its gate on swn
* 0.7 to 1 V above its nwell on b, and stays within 103 to 114 fF over the corners and inputs. The
* nwell's junction to vss counts only at alpha times its size.
xcff b swn b b sky130_fd_pr__pfet_01v8 w=14 l=1 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 $ 0.11 pF
.ends atril_ff
