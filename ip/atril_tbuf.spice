.subckt atril_tbuf vin vss atb atb_en sel0 sel1 n0 n1 n2 n3 vbn rst_n

* CONTROL INVERTERS
* Logic and switches use L = 0.5 um, because at L = 0.15 um every inverter leaks 35 nA
* at ff_hot and the block would not be off.
xen_n en_b atb_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xen_p en_b atb_en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xenb_n en en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xenb_p en en_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xs0_n s0_b sel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xs0_p s0_b sel0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xs0b_n s0 s0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xs0b_p s0 s0_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xs1_n s1_b sel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xs1_p s1_b sel1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width
xs1b_n s1 s1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xs1b_p s1 s1_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

* DECODE
* One NAND3 per code gives the active-low gate enable, and its inverter the active-high one.
xd0_n1 d0_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd0_n2 d0_y s1_b d0_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd0_n3 g0_b s0_b d0_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd0_p1 g0_b en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd0_p2 g0_b s1_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd0_p3 g0_b s0_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd0_in g0 g0_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xd0_ip g0 g0_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

xd1_n1 d1_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd1_n2 d1_y s1_b d1_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd1_n3 g1_b s0 d1_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd1_p1 g1_b en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd1_p2 g1_b s1_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd1_p3 g1_b s0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd1_in g1 g1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xd1_ip g1 g1_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

xd2_n1 d2_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd2_n2 d2_y s1 d2_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd2_n3 g2_b s0_b d2_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd2_p1 g2_b en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd2_p2 g2_b s1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd2_p3 g2_b s0_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd2_in g2 g2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xd2_ip g2 g2_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

xd3_n1 d3_x en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd3_n2 d3_y s1 d3_x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd3_n3 g3_b s0 d3_y vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ three in series, doubled
xd3_p1 g3_b en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd3_p2 g3_b s1 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd3_p3 g3_b s0 vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xd3_in g3 g3_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum width
xd3_ip g3 g3_b vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice n width

* TRANSMISSION GATES
* The buffer input is a gate, so on-resistance does not matter at DC. The devices
* are kept small because their junctions load the probed nodes.
xt0_n n0 g0 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, a few fF on n0
xt0_p n0 g0_b inp vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for the lower threshold
xt1_n n1 g1 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, a few fF on n1
xt1_p n1 g1_b inp vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for the lower threshold
xt2_n n2 g2 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, a few fF on n2
xt2_p n2 g2_b inp vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for the lower threshold
xt3_n n3 g3 inp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, a few fF on n3
xt3_p n3 g3_b inp vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ short for the lower threshold

* BIAS SWITCHES
* The shared vbn sees one unit gate only, to keep the enable glitch on the other blocks small.
xsw_vbn vbn en vbn_sw vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes a gate only, long against leakage
xsw_vbn_off vbn_sw en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, discharges a gate
xsw_vbp_off vbp en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ narrow, charges gates
xsw_vbno_off vbno en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow, holds the sink off
xsw_o1_off o1 en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ narrow, holds the top mirror off
xsw_o2_off o2 en vin vin sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ narrow, holds the output device off

* BIAS
* An n unit matches the 10 uA reference. Four p units take its 10 uA, so a p unit carries 2.5 uA.
xmref vbp vbn_sw vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n unit, 10 uA
xmpd1 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit
xmpd2 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit
xmpd3 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit
xmpd4 vbp vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit

* An n unit fed with 2.5 uA sets vbnq for the first stage.
xmpq vbnq vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit, 2.5 uA
xmnq vbnq vbnq vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n unit

* An n unit fed with 10 uA sets vbno for the output sink.
xmpo1 vbno vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit
xmpo2 vbno vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit
xmpo3 vbno vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit
xmpo4 vbno vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit
xmno vbno vbno vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n unit, 10 uA

* CASCODE BIAS
xmcn_p vcasn vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit, 2.5 uA
xmcn vcasn vcasn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 40 times the cascode's current density, 0.2 V above its V_gs
xmcp_n vcasp vbnq vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n unit, 2.5 uA
xmcp vcasp vcasp vin vin sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.25 to 0.35 V of drain room for the top mirror

* INPUT PAIRS
* The p pair is short because pfet_01v8 at L = 0.5 um and more needs 1.0 to 1.15 V
* of V_sg at ss_cold, which would leave a dead band between the pairs at 1.65 V.
xmtn tn vbnq vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n unit, 2.5 uA tail
xmn1 a2 inp tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ weak inversion keeps V_gs low
xmn2 a1 sense tn vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xmn1
xmtp tp vbp vin vin sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ p unit, 2.5 uA tail
xmp1 b2 inp tp tp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ own well at the source, 0.77 V V_sg at ss_cold
xmp2 b1 sense tp tp sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ matches xmp1

* FOLDED CASCODE
* Two n units on each side sink 5 uA, twice the p tail, so neither side starves.
xmb1a b1 vbnq vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n unit
xmb1b b1 vbnq vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n unit
xmb2a b2 vbnq vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n unit
xmb2b b2 vbnq vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ n unit
xmnc1 o1 vcasn b1 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, small V_gs
xmnc2 o2 vcasn b2 vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matches xmnc1
xmpc1 o1 vcasp a1 vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as the mirror below it
xmpc2 o2 vcasp a2 vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmpc1
xmpm1 a1 o1 vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ density of the output device, so o1 = o2
xmpm2 a2 o1 vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches xmpm1

* OUTPUT STAGE
xmout atb o2 vin vin sky130_fd_pr__pfet_01v8 w=4 l=0.5 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 mirror devices, 100 uA and 1.2 mS into 20 pF
xmsink atb vbno vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten n units, 100 uA

* COMPENSATION
* The Miller capacitor is two pfet capacitors in anti-parallel. Each is in accumulation
* for one sign of atb - o2, which keeps 1.7 to 2.3 pF over the whole output swing.
xrz o2 cz vss sky130_fd_pr__res_high_po_0p35 l=5 $ 5.9 kohm at tt, left-half-plane zero near the crossover
xcc1 cz atb cz cz sky130_fd_pr__pfet_01v8 w=25 l=10 nf=2 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ 250 um2, sized with xrz for the phase margin
xcc2 atb cz atb atb sky130_fd_pr__pfet_01v8 w=25 l=10 nf=2 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ mirror image of xcc1

* FEEDBACK
* The input gates sense atb through a resistor, which keeps the pad off the gates.
* The loop-gain testbench injects across it.
xrs atb sense vss sky130_fd_pr__res_high_po_0p35 l=3 $ 3.9 kohm, pole far above the crossover

* RESET PULL-DOWN
* Four long devices in series give 1.2 to 2 uA. A single L = 20 um device returns NaN
* from the model at ss_cold with zero drain voltage.
xrst1 rst_n vin rst_x1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down
xrst2 rst_x1 vin rst_x2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down
xrst3 rst_x2 vin rst_x3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down
xrst4 rst_x3 vin vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-down

.ends
