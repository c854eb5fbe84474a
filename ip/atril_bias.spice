* atril_bias
.subckt atril_bias vin vss vbn vbp vcasn vcasp vcm pg

* BETA MULTIPLIER
* Unit sources: nfet W 10 L 1 and pfet W 20 L 1 at 10 uA. Both NMOS devices and both PMOS devices
* are cascoded alike, which keeps the 4:1 ratio while the cascodes squeeze the stack at low current.
xn1 n1 bn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ reference unit, moderate inversion at 10 uA
xn1k bn cni n1 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode, same as in the other blocks
xn2a n2 bn sb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units give K = 4
xn2b n2 bn sb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units give K = 4
xn2c n2 bn sb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units give K = 4
xn2d n2 bn sb vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four units give K = 4
xn2k bp cni n2 vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ unit cascode, matches xn1k
* R_B sets 10.6 uA at tt, which leaves 8.1 uA at ss_cold
xrb1 sb rb1 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_B, five units of the summing amplifier's R_L unit
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_B
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_B
xrb4 rb3 rb4 vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_B
xrb5 rb4 vss vss sky130_fd_pr__res_high_po_1p41 l=3.83 $ R_B, 5.8 kohm in all
xp3 p3 bp vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit, 1:1 mirror
xp3k bn cpi p3 vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit cascode
xp4 p4 bp vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit, mirror input
xp4k bp cpi p4 vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit cascode

* NMOS CASCODE BIAS
* cni sits a weak-inversion Vgs step above bn, so the step stays near 0.1 V even at low current
xp5 p5 bp vin vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half unit, 5 uA
xp5k cni cpi p5 vin sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half-unit cascode keeps supply ripple out
xn6 cni cni vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ W/L 27 times below the unit: +0.25 V at 5 uA
* Assist branch from bn: without it cni needs bp and cpi, which need cni. It adds 5% to the leg current.
xn5h hp bn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, 0.3 uA
xp5h hp hp vin vin sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ diode for the assist mirror
xp5m cni hp vin vin sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the assist current, so its ripple stays small

* PMOS CASCODE BIAS
* A PMOS diode would put its current sink at cpi, 0.2 V above vss at ss_cold, where no sink rejects
* ripple. xp7 instead drains into the cascoded sink at d, and the follower xn9 closes the loop back
* to cpi, so vin - cpi is the Vsg that carries the sink current.
xp7 d cpi vin vin sky130_fd_pr__pfet_01v8 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W/L 1.25: +0.25 V over the unit's Vsg
xn8k d cni n8 vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half-unit cascode
xn8 n8 bn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half unit, sets the loop's 4.5 uA
xn9 vin d cpi vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ follower, level shift of about 0.7 V
xn10 cpi bn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 1 uA follower bias
* Compensation: xcd makes d the loop's dominant node. It goes to vin because d follows vin.
xcd vin d vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2 $ about 0.4 pF, 80 degrees of margin with cpi's gate load

* START-UP
* xsu feeds bn from vin until cni reaches its running level. xsdet senses cni and not bn, because bn
* already rises while the start-up current alone holds it.
xsu vin su bn vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ start-up device, weak so bn does not overshoot far
xsup su vss vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, 0.4 to 1 uA
xsdet su cni vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so it releases only near the running level of cni

* POWER-GOOD
* pg rises once xsdet pulls su down. su runs at up to 0.73 V at ss_cold and 1.95 V, so the inverter
* is skewed high, and its nfet stays below threshold there with no static current.
xpgp pg su vin vin sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpgn pg su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, threshold near 1 V

* OUTPUT FILTERS
* RC filters on every bias output. The outputs drive gates only, so the resistors carry no current,
* and the multiplier's own nodes stay small and start fast. vcasp gets the longest time constant
* because its loop leaves the most ripple at 1 MHz. The resistors of the two vin-referenced outputs
* sit over an nwell at vin: over the substrate their body capacitance pulled vbp toward vss and
* left 0.04% of the input ripple on it at 1 MHz, which the folding sources turned into err ripple.
xrf1a bn rf1_1 vss sky130_fd_pr__res_high_po_0p35 l=43.6 $ four units
xrf1b rf1_1 rf1_2 vss sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf1c rf1_2 rf1_3 vss sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf1d rf1_3 vbn vss sky130_fd_pr__res_high_po_0p35 l=43.6 $ 177 kohm, 1.8 us with xcf1
xcf1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=15 $ 10 pF to vss
xrf2a bp rf2_1 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ four units over the nwell at vin
xrf2b rf2_1 rf2_2 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf2c rf2_2 rf2_3 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf2d rf2_3 vbp vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ 177 kohm, 2.1 us with xcf2
xcf2 vin vbp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 $ 12 pF to vin, against the loads' gate-drain coupling
xrf3a cni rf3_1 vss sky130_fd_pr__res_high_po_0p35 l=43.6 $ four units
xrf3b rf3_1 rf3_2 vss sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf3c rf3_2 rf3_3 vss sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf3d rf3_3 vcasn vss sky130_fd_pr__res_high_po_0p35 l=43.6 $ 177 kohm, 1.8 us with xcf3
xcf3 vss vcasn vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=15 $ 10 pF to vss
xrf4a cpi rf4_1 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ eight units over the nwell at vin
xrf4b rf4_1 rf4_2 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf4c rf4_2 rf4_3 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf4d rf4_3 rf4_4 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf4e rf4_4 rf4_5 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf4f rf4_5 rf4_6 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf4g rf4_6 rf4_7 vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ filter unit
xrf4h rf4_7 vcasp vin sky130_fd_pr__res_high_po_0p35 l=43.6 $ 355 kohm, 5 us with xcf4
xcf4 vin vcasp vin vin sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=20 $ 14 pF to vin

* VCM REFERENCE
* vref = Vgs(xnd) + I R_vcm with the quarter-unit current I, about 0.9 V and nearly flat over
* temperature. R_vcm (xrvcm) is the one value to change for another vcm level. xrcg lifts the sense
* pair's cascode gate 0.2 V higher.
xpr pr vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter unit, 2.5 to 3 uA
xprk vcg vcasp pr vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ quarter-unit cascode
xrcga vcg rcg1 vss sky130_fd_pr__res_high_po_0p69 l=37.0 $ four units
xrcgb rcg1 rcg2 vss sky130_fd_pr__res_high_po_0p69 l=37.0 $ unit of xrcg
xrcgc rcg2 rcg3 vss sky130_fd_pr__res_high_po_0p69 l=37.0 $ unit of xrcg
xrcgd rcg3 vref vss sky130_fd_pr__res_high_po_0p69 l=37.0 $ 72 kohm, 0.2 V step
xrvcma vref rvcm1 vss sky130_fd_pr__res_high_po_0p69 l=40.05 $ four units
xrvcmb rvcm1 rvcm2 vss sky130_fd_pr__res_high_po_0p69 l=40.05 $ unit of R_vcm
xrvcmc rvcm2 rvcm3 vss sky130_fd_pr__res_high_po_0p69 l=40.05 $ unit of R_vcm
xrvcmd rvcm3 dref vss sky130_fd_pr__res_high_po_0p69 l=40.05 $ 78 kohm, R_vcm
xnd dref dref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ quarter unit, unit current density
xcref vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ 7 pF against the 1 MHz ripple
xccg vss vcg vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ 7 pF against drain coupling

* VCM REGULATOR
* Shunt regulator: a cascoded unit PMOS feeds vcm and xnsh sinks what the load does not take. A
* plain source follower can neither hold 0.85 V at ss_cold and 1.65 V nor reach the output
* resistance that the feed-forward divider's ripple current needs.
xps ps vbp vin vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ PMOS unit, 10 uA
xpsk vcm vcasp ps vin sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ unit cascode
xnsh vcm y vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 10 to 20 uA for g_m
xnt tl vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 0.8 unit, 8 uA tail
xna na vcm tl vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion at 4 uA
xnb nb vref tl vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches xna
* Both pair drains are cascoded to the same gate. The diode side follows vin, and without the
* cascodes its drain conductance alone puts 0.4% of the vin ripple on vcm.
xnak dg vcg na vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same size as the pair
xnbk y vcg nb vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ same size as the pair
xpa pa dg vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit current density at 4 uA
xpb pb dg vin vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches xpa
xpak dg vcasp pa vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode at unit density
xpbk y vcasp pb vin sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ cascode at unit density
* Series RC on y: below about 170 kHz y is a high-impedance node and the loop gain is high, above it
* xrz sets the gain, so the loop crosses near 4.5 MHz with vcm's own capacitor as the dominant pole.
xrza y rz1 vss sky130_fd_pr__res_high_po_0p69 l=46.3 $ six units
xrzb rz1 rz2 vss sky130_fd_pr__res_high_po_0p69 l=46.3 $ unit of xrz
xrzc rz2 rz3 vss sky130_fd_pr__res_high_po_0p69 l=46.3 $ unit of xrz
xrzd rz3 rz4 vss sky130_fd_pr__res_high_po_0p69 l=46.3 $ unit of xrz
xrze rz4 rz5 vss sky130_fd_pr__res_high_po_0p69 l=46.3 $ unit of xrz
xrzf rz5 z vss sky130_fd_pr__res_high_po_0p69 l=46.3 $ 134 kohm, mid-band gain of the loop
xcz vss z vss vss sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 $ 7 pF sets the zero
xcvcm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=30 $ about 90 pF of bypass
.ends atril_bias
