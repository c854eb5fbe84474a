Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second reading of
the plan later added one more case (DR13). A second round, held on the as-built netlists before
the core is drawn, added DR14 to DR23; DR22 and DR23 belong to the model and the test register
and were entered with them. The plan was corrected for every finding, and no limit of the
specification was eased.

The results below come from the schematic netlists of commit 57575c9 (junction areas and
estimated wire loads, no layout). "Sign-off run" is ``signoff run signoff/atril.toml``; "review
run" is ``make review``, which keeps each output in ``build/review/NAME.txt`` under the name given
in brackets; "crossings run" is ``make crossings``. Rows DR14 and DR16 to DR21 also give results on the extracted core, from the sign-off run of
commit 31c33ee. Rows DR22 and DR23 come from the sign-off run of commit 940d4fb, also on the
extracted core.

A third round was held on the plan for the whole regulator drawn and for the work after it. It
added DR24 to DR33. DR31 and DR33 belong to drawing the pass device and the test buffer. DR26,
DR27, DR29, DR30 and DR32 review the loop gain and the feed-forward trim and are entered with
them; their results come from the sign-off run of commit f92ecd3 on the extracted regulator,
unless a row says schematic. DR24, DR25 and DR28 review the on-chip reference, which is not built
yet, and get their rows with it. DR34 and DR35 are the project's own. Rows DR31 and DR33 to DR35
come from commit c47785c, on which all five blocks are drawn and extracted.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 26 24 18 18

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - DR1
     - high
     - A strong-inversion constant-g_m tail follows mobility, so I_tail R_L falls short of the
       pass device's V_sg at ss_cold, and a matched load drove M2 and the tail into triode at
       ff_hot.
     - M2 drains straight into vin. Multiplier and pair run in moderate inversion. The tail is
       sized at ss_cold for 1.2 V_sg,max.
     - Review runs ``ffdev`` (``ffop`` until DR16) at ss_cold 1.65 V 20 mA, ff_hot 1.75 V 1 and
       20 mA, ff_hot 1.95 V no load [dr1_*]. Own row summing_swing at every corner; M1's
       headroom in the review and crossings runs, on the schematic. Sign-off rows
       regulation, load_step, psr at ss_cold.
     - At ss_cold, 1.65 V, 20 mA: I_tail R_L is 1.32 times V_sg, gate at 0.50 V, M1 0.17 V above
       saturation, tail 0.11 V above. At ff_hot, 1.95 V, no load the tail sits 10 mV inside
       triode (204 uA, against 219 uA at 1.75 V and 20 mA), and at 1.75 V, 1 mA it is 8 mV above
       saturation. No row is affected. At ss_cold regulation is 0.58%, the load step 4.2 mV,
       and PSR at worst -58.2 dB at 10 kHz and -62.3 dB at 1 MHz.
   * - DR2
     - high
     - The gate pole was planned at 5.3 MHz at tt against a 5 MHz row at every corner, with the
       pass device in triode at ss_cold.
     - Size for 5.5 MHz at ss_cold, 1.65 V, 20 mA with wire and mux load.
     - Sign-off row ff_pole (loop bench ffpole_mhz) at every corner; the extracted atril_ff
       comes with the drawn core.
     - 5.69 MHz at ss_cold, 6.15 MHz at tt. The pass device came out at 2.43 mm (2.7 pF of
       gate), so R_L is 10.6 kohm and the tail 180 uA. With all five blocks extracted (sign-off
       run of c47785c) it reads 5.56 MHz at ss_cold and 6.02 MHz at tt.
   * - DR3
     - high
     - At 10 kHz PSR is about r/(beta A_EA A_s); -50 dB needs the residue r at or below 0.1
       everywhere.
     - Budget r at every load, input and corner. Pass device out of triode at 1.75 V and
       20 mA. k centred on the spread of r.
     - Review runs ``psr`` at ss_cold 1.75 V 20 mA and ff_hot 1.95 V 1 mA, ESR 10 mohm, and
       ``passop`` for g_ds/g_m [dr3_*].
     - -76.8 dB and -57.4 dB. g_ds/g_m spans 0.097 to 0.148 at ss_cold and 0.18 at ff_hot;
       k = 0.17 sits in that spread. Worst psr_10khz over all 36 runs: -57.0 dB.
   * - DR4
     - high
     - 30 to 40 dB of error amplifier gain puts the crossover near 3 MHz with 20 to 50 degrees.
     - A_EA 15 to 19 at every corner, set by a resistor. Output pole at least 3 MHz and 2.5
       times the crossover.
     - Own rows ea_gain and ea_pole (``ea`` bench). Sign-off rows loop_stability at both ESR
       ends, regulation at ss_cold.
     - A_EA 16.97 to 17.19, pole 8.8 to 10.0 MHz, taken with the loop closed at DC so that err
       sits where the regulator puts it. With 10 mohm of ESR the crossover at 20 mA is
       1.2 to 1.35 MHz, so the pole is at least 6.5 times higher. With 200 mohm the ESR zero
       flattens the loop gain near unity and the crossover moves to 4.9 to 5.9 MHz, where the
       margin is 85 to 96 deg at 20 mA. Phase margin at least 69.9 deg over all 18 runs. Regulation 0.58%
       at ss_cold, 0.94% at ff_hot.
   * - DR5
     - high
     - R_F2 returns divider ripple into vcm; a resistive vcm puts 5% of vin on the gate.
     - vcm from a low-impedance regulator in atril_bias with MOS bypass.
     - Own rows vcm_ripple and vcm_ripple_10khz (``psr`` bench) at every PSR condition.
       Sign-off rows psr_10khz at 1 mA, ffoff at tt.
     - vcm carries at most 0.21% of the ripple at 1 MHz and 0.13% at 10 kHz. vcm is a shunt
       regulator rather than a follower, because a follower's gate would need about 1.6 V at
       ss_cold. ffoff 26.4 dB.
   * - DR6
     - medium
     - 1% of vin on err at 1 MHz would use up the residue that the 12 dB screen leaves.
     - At most 0.2% on err. k and the zero set from the whole regulator.
     - Own row err_ripple (``ea`` bench). ``ffoff`` prints err/vin beside delta_db.
     - Held from 1.65 to 1.95 V at 1, 5 and 20 mA since DR14: 0.05% to 0.17% from 1.75 V up,
       0.29% at ss_cold and 1.65 V, so the row is on the pending list. ffoff 26.4 dB at both ESR
       ends.
   * - DR7
     - medium
     - Key 1010 repeats under a 2-bit shift, so a cut frame can switch the pass device off.
     - Bit counter; a frame is taken only after exactly one frame's length of sclk edges (8 bits
       at first, 11 since ff_trim was added).
     - Register bench with every cut length.
     - The register's bench sends cut and long frames of every length from 0 to 14 bits, old
       8-bit frames and frames of 12 to 33 bits; none is taken (logic_bench, 0 failures).
   * - DR8
     - medium
     - Leaving pass-off or at start-up, the gate falls to 0 V and the output overshoots, then
       takes milliseconds to recover at no load.
     - pass_off also turns the summing tail off; the tail comes up through an RC on its bias.
     - Review runs ``mode``, pass_off 1 to 0 and a 1 us supply ramp, at ff_hot with no load and
       1 mA [dr8_*].
     - Overshoot at most 2.8 mV, no recovery time. The 1 uF still has to charge, so the peak
       input current is 210 to 310 mA for a few microseconds. A longer soft start would need a
       larger tail RC. A lag-lead gain network tried for DR15 brought this failure back (up to
       59 mV) and was removed.
   * - DR9
     - medium
     - Independent select bits can connect two nodes to the test bus and latch the output.
     - atril_tbuf decodes the enables from atb_sel and atb_en; weak pull-down on rst_n.
     - ``tbuf`` bench drives all four codes. ``mode`` leaves rst_n undriven.
     - Exactly one gate conducts for each code at every corner. Undriven rst_n stays below
       10 nV with the output regulating. The register part waits for the register.
   * - DR10
     - medium
     - A strong-inversion multiplier gives about 5.3 uA at ss_cold against a 5 uA row.
     - At least 7 uA at ss_cold.
     - Sign-off row bias_startup, both ramps, every corner; the drawn atril_bias comes later.
     - 7.15 uA at ss_cold with the 1 us ramp, 10.4 uA at tt. Over ten mismatch samples at
       ss_cold (own row bias_startup_mismatch) 5.88 uA at least.
   * - DR11
     - medium
     - A reset value of feed-forward off leaves no unknown output, so logic_reset cannot catch
       it.
     - The register fault is aimed at logic_bench.
     - Fault run on the register.
     - Lands with the register; the fault is on the pending list.
   * - DR12
     - low
     - Swapping common-centroid units keeps every net, so LVS cannot catch it.
     - The layout fault straps one unit's drain to the other side.
     - Fault run on the drawn atril_ea.
     - Lands with the drawn core; the fault is on the pending list.
   * - DR13
     - high
     - A_s of 3.5 with 1.65 V of swing needs g_m/I_D near 8.5, close to strong inversion, where
       the swing follows mobility and falls short at ss_cold. At g_m/I_D of 15 to 20 the swing
       holds but A_s reaches 6 to 8 and the crossover 1.5 to 3 MHz.
     - The pair stays in moderate inversion and M1 and M2 are degenerated by equal res_high_po
       resistors (g_m R_S near 0.75).
     - Own rows summing_gain (3 to 4.5) and summing_swing (at least 1.2) at every corner.
     - A_s 3.13 to 3.62, I_tail R_L 1.32 times V_sg at ss_cold, loop margin at least 69.9 deg,
       noise 44.1 uVrms at worst.
   * - DR14
     - high
     - err_ripple was 0.22% at ss_cold, balanced by off-PMOS drain junctions set at tt; 2 fF
       from a net with vin ripple uses the whole 0.2% once drawn.
     - Remove the bias's ripple at its cause; draw err and the fold nodes with vss shields; set
       any balance on the extracted netlist at all three corners.
     - Own row err_ripple (``ea`` bench, loop closed at DC) at 1.65, 1.75, 1.8 and 1.95 V and 1,
       5 and 20 mA at every corner, schematic; crossings run. Extracted: with the drawn core.
     - vbp's filter resistor body (moved over an nwell at vin) and the summing tail switch's
       gate coupling on vbn were the causes. With both removed the row read 0.07% to 0.09% on the
       bench then in use, which held fb at the reference. On the bench that closes the loop at
       DC it reads 0.05% to 0.17% from 1.75 V up. The balance still tracks only within about
       0.2% over corners, inputs and loads: 0.29% at ss_cold, 1.65 V, 20 mA and 0.201% at
       ff_hot, 1.65 V, 1 mA. Extracted (sign-off run of 31c33ee): 0.36% to 0.73% everywhere,
       from the drawn bias wiring and M1's err-to-gate coupling; a balance sweep and larger vbp and
       vcasp capacitors were tried (design failures). On the pending list.
   * - DR15
     - high
     - Regulation at ff_hot was 0.94% against 1%, so a few mV of offset or one mismatch draw
       takes it over.
     - More loop gain below the no-load crossover, with at least 30% of margin at the worst
       corner and no loss of phase margin.
     - Sign-off row regulation at every corner; own row output_mismatch (no-load output at
       1.8 V against 1.4 V, 10 samples, tt); regulation over ten samples at ff_hot by
       ``signoff sim ... reg --corner ff_hot``. Extracted: with the drawn core.
     - Not met. A lag-lead gain network reached 0.32% but wound up at power-up and pass-off
       release (DR8), and anti-windup switches left 22 mV of overshoot at best, so the plain
       resistor stays: 0.94% at ff_hot, 0.89% to 1.10% over the ten samples there.
       output_mismatch 1.11% at worst against 2%. On the pending list.
   * - DR16
     - medium
     - ffop.sp reads atril_ff's devices by name, which extraction renumbers.
     - CI benches measure node voltages; device figures stay in review benches on the schematic.
     - Sign-off run with the layout keys.
     - ffop now takes the split of the tail current from the drops across R_S1 and R_S2
       (1.8306 on both benches at tt, 1.65 V). M1's saturation margin moved to the review
       bench ffdev on the schematic. No bench failed on a probe in the sign-off run of 31c33ee.
   * - DR17
     - medium
     - A drawn atril_ff that keeps its schematic wire estimates counts the inner wires twice.
     - Inner estimates go when a block is drawn; err, gate, vcm and b keep estimates at the top.
     - ff_pole and loop_stability at every corner, extracted.
     - Sign-off run of 31c33ee with the three blocks extracted and err, gate, vcm and the bias
       lines estimated at the top (ip/atril_wires.spice): ff_pole 5.79 MHz, loop margin
       66.5 deg, both at ss_cold. With the pass device and the test buffer drawn as well, their
       estimates (80 fF on the gate, 20 fF on fb) are gone and the run of c47785c reads 5.56 MHz
       and 66.1 deg.
   * - DR18
     - medium
     - R_L and R_B drawn unlike each other drift apart with the resistor corner, so A_s leaves its
       band and the residue passes 0.1.
     - R_L in the width and orientation of R_B; the ratios interdigitated.
     - Crossings run: ffoff and psr at tt and ff with resistors high and low, ss with them low.
     - On the schematic A_s stays 3.15 to 3.65 and every PSR row holds (worst -57.3 dB at 1 MHz,
       -57.0 dB at 10 kHz). The screen reads 22.2 and 26.5 dB at tt with resistors low and
       high, but falls to 8.1 to 9.4 dB at 85 C on fast silicon at 1.75 V, which is listed.
       R_L and R_B are now units of one 1p41 unit (9 and 5). Crossings on the extracted
       regulator (c47785c): A_s 3.24 to 3.72, PSR at worst -55.2 dB at 1 MHz and -57.0 dB at
       10 kHz, the screen 14.7 and 17.3 dB at tt with resistors low and high, 6.8 to 7.7 dB on
       fast silicon at 85 C and 1.75 V, which is listed.
   * - DR19
     - medium
     - A circuit fault patched in the schematic alone fails LVS first.
     - Circuit faults patch the schematic and the layout script alike.
     - The three faults, each failing its named check.
     - Every run of 31c33ee: fault_bias_startup fails bias_startup, fault_rf1_half fails ffoff
       (4.0 dB), fault_layout_drain fails lvs.
   * - DR20
     - high
     - Each res_high_po device carries its own head resistance, so splitting R_S into units
       would lower A_s by about 20% with nothing to flag it.
     - Every resistor written as the units drawn; R_S one unit a side.
     - summing_gain, ff_pole, ffoff and psr with the netlists as drawn, then extracted.
     - Written as drawn under the extracted device names. Extracted: summing_gain 3.19 to
       3.71, ff_pole 5.79 MHz, ffoff 15.6 dB, PSR at 1 MHz -55.1 dB at worst.
   * - DR21
     - high
     - Extracted netlists keep every finger and capacitor tile, which can take CI past 30
       minutes.
     - Time one extracted function and psr run first; large MOS capacitors.
     - The time of the whole .ci/run on a clean clone.
     - The whole .ci/run on a clean clone of 31c33ee, all rows on the extracted core: 6 min
       49 s on 8 cores. One extracted function run takes about 2 minutes.
   * - DR22
     - high
     - ngspice sets up the co-simulated register afresh for each analysis and an operating
       point has no clock edges, so in an .ac bench the register sits at reset and the screen
       read through it shows about 0 dB.
     - The .ac screen keeps its control source. The function bench co-simulates the register
       (Icarus through d_cosim), enters feed-forward off and back by frames, and compares the
       1 MHz ripple with and without in one transient.
     - Own row ff_screen (at least 12 dB at tt) in the sign-off run.
     - ff_screen 19.2 dB at tt, with ff_off at 1.80 V on its pin in the off window and back at
       0 V after; the .ac screen with its control source reads 15.6 dB. A copy of the deck with
       the tester's lines idle read -0.06 dB (a scratch run, not committed). In the sign-off run
       of f92ecd3 ff_screen reads -5.7 dB: its on window ends while the anti-windup hold lets go,
       so it describes the release; it is on the pending list.
   * - DR23
     - high
     - At 1.75 and 1.95 V and 20 mA the residue is about 0.01 to 0.04 of g_m, so 3 dB of
       agreement needs t, k and g_ds/g_m to a few tenths of a percent. Block benches loaded
       differently from the regulator miss by more, and without alpha the R_F1 fault would not
       move the model.
     - Each block runs alone with every port held at the voltages of the regulator's operating
       point in the same command run, one port at a time carrying the AC source. The model writes
       the current balance at each node between blocks from those currents; t, k, alpha, e, A_s,
       A_EA, g_m and g_ds follow from it.
     - model_agreement at every corner and both inputs; fault_rf1_half_model failing the model's
       own row model_ffoff.
     - model_agreement 0.000 to 0.003 dB at every corner and input. model_ffoff reads 15.9 dB,
       and fault_rf1_half_model brings it to 4.5 dB, so the fault fails the model's row.
   * - DR26
     - high
     - The reference runs at reset, so the quiescent-current row includes it, and a mirrored
       power-good branch would add about 5 uA to a row that reads 270 uA of 300.
     - Power-good is the bias start-up node su through an inverter whose nfet stays below
       threshold while su sits low, so it takes no static current. The reference's own 15 uA
       waits for the reference.
     - iq at tt with the power-good and the hold logic in.
     - Quiescent current 270.8 uA at tt with the power-good inverter and the hold logic in (270.2 uA before), against 300 uA.
   * - DR27
     - high
     - A hold tied to pass_off alone lets the lag-lead capacitor wind up: after pass_off clears the
       output falls and err rails for about 10 us, and a slow supply ramp leaves the pass device in
       dropout with fb close to inp while err is railed.
     - The hold switch shorts the lag network while pass_off is high, until power-good, while fb
       is outside a window of about -2% to +4% around inp, while err sits at either rail, and for
       at least 20 us after the last of these clears.
     - Own rows powerup_overshoot and powerup_settling (1 us, 100 us and 1 ms ramps, no load and
       1 mA) and release_overshoot and release_settling (50 us of pass_off at 1.65 V, no load,
       1 mA and 20 mA), every corner; fault_hold_switch must fail powerup_overshoot.
     - Power-up overshoot 6.2 mV at worst (ff_hot, 1 mA, 1 us ramp), under 0.1 mV at
       ss_cold; pass-off release 9.0 mV at worst (ff_hot, no load), 5.9 mV at ss_cold and 20 mA;
       the output within 0.55% of its final value 100 us after each event. On the schematic,
       fault_hold_switch gives 52.5 mV at ff_hot (1 mA, 1 us) and 33 to 50 mV on the 1 us and
       100 us ramps at tt and ff_hot.
   * - DR29
     - high
     - The zero capacitor xcff, an nfet with its gate near vin and its source and drain at b,
       sits at its threshold, so its capacitance falls with the input and the corner.
     - xcff is a pfet_01v8 (14 um by 1 um) in accumulation, its gate on swn and its source,
       drain and nwell on b.
     - Review bench zerocap at every corner at 1.65, 1.8 and 1.95 V (``make review``).
     - On the schematic the new device reads 106 to 112 fF at tt, 109 to 114 fF at ss_cold and
       103 to 110 fF at ff_hot over 1.65 to 1.95 V, within 5% everywhere. The old one read 86 to
       110 fF at tt and 77 to 111 fF at ss_cold (gate capacitance with overlap, so above the
       92 and 55 fF that the review quoted for the channel alone). PSR at 1 MHz on the schematic
       moved from -69.8 to -70.7 dB at tt and by under 0.1 dB at the other corners.
   * - DR30
     - high
     - Regulation over 20 mismatch samples at ff_hot read 0.83% to 0.99% against 1%, and no row
       held regulation over mismatch.
     - The lag-lead network with the hold of DR27 triples the loop's DC gain. Own row
       regulation_mismatch: 20 samples at ff_hot to the specification's 1%, with 0.5% at every
       corner as the design target.
     - regulation at every corner and regulation_mismatch, extracted.
     - Regulation 0.23% at tt, 0.19% at ss_cold and 0.31% at ff_hot (0.67, 0.56 and 0.91% before); regulation_mismatch 0.29% to 0.33% over 20 samples at ff_hot. The lowest loop phase margin fell from 66.1 to 61.6 deg (ss_cold, 20 mA).
   * - DR31
     - medium
     - ff_pole is 5.79 MHz at ss_cold against 5 MHz with about 2.8 pF on the gate. More than
       about 0.3 pF of drawn gate wiring in the pass device takes it under 5.2 MHz.
     - The gate bars are taken at both ends of each row to two met2 gate columns, joined below
       the array. The gate's extracted capacitance was read before the rest of the cell was
       wired.
     - ff_pole and loop_stability at every corner with atril_pass extracted.
     - The gate grid read 186 fF before the switch, inverter and divider were drawn and 198 fF in
       the finished cell (135 fF to vin, 53 fF to out). Sign-off run of c47785c: ff_pole
       5.56 MHz at ss_cold (6.02 at tt, 6.72 at ff_hot), loop_stability 66.1 deg at worst
       (ss_cold, 20 mA, 10 mohm).
   * - DR32
     - medium
     - A trim switch at a node near 0.9 V is off at ss_cold and 1.65 V.
     - The three ff_trim segments sit at the vin end of R_F1, so every switch's source is within
       0.22 V of vin. The switches are pfet_01v8 of 4 um with their gates pulled to vss.
     - Review bench zerocap (switch on-resistance at code 7) and the trim search at every corner.
     - On the schematic each switch reads 1.08 kohm at ss_cold and 1.65 V (2.2%, 1.1% and 0.6%
       of its 4, 8 and 16 unit segment), 0.87 kohm at tt and 0.74 kohm at ff_hot. The trim search in the sign-off run of f92ecd3 found code 4 at tt, 3 at ss_cold and 7 at ff_hot (the model names the same codes), with the worst trimmed PSR at 1 MHz -62.1 dB (ss_cold) against -60 dB.
   * - DR33
     - low
     - Review benches that read devices by name (ffdev, passop, mode, biasop) were listed in
       signoff/atril.toml. With every block drawn, any row that ran one there would read a
       renumbered device.
     - The review benches run in their own configuration, review/atril_review.toml, on the
       schematic (``make review``). No CI configuration lists them.
     - ``make review``; the benches of every CI configuration read node voltages only.
     - ``make review`` on commit edb812c ran all 15 review runs on the schematic. Of the decks
       that CI configurations list, none reads a device figure (``@``). They read ports and the
       labelled inner nets err, gate, vcm, s1, s2, tail and sense, and no bench failed on a probe
       in the sign-off run of c47785c.
   * - DR34
     - medium
     - The pass device's 20 mA flows through its vin and out straps. A drop between the point
       where the divider senses out and the point where the load draws current lies outside the
       loop and adds to the output error.
     - The divider's top is taken at the labelled out pin, where the load connects, so the drop
       along the straps lies inside the loop and only costs headroom. Straps and vias are sized
       by the kit's DC current-density rule.
     - reg at every corner on the extracted regulator, and one reg run at ss_cold with the pass
       device's wire resistance extracted.
     - Regulation 0.668% at tt, 0.560% at ss_cold, 0.912% at ff_hot (sign-off run of c47785c,
       capacitance only). With the pass device extracted with wire resistance (11,674 resistors)
       at ss_cold it reads 0.577%, so the straps cost 0.017 points. That run took 28 minutes
       for four operating points, which is why CI extracts capacitance only.
   * - DR35
     - high
     - With the pass device's 608 fingers and the test buffer extracted, the regulator has 1,201
       devices against about 500 before, and the long transients slow down with them.
     - The sign-off configurations run side by side, as do the datasheet's corners.
     - The time of the whole .ci/run on a clean clone.
     - One extracted function run at tt takes 12 min 43 s alone (about 3 minutes with the pass
       device and buffer as schematics). ``signoff run signoff/atril.toml`` on c47785c took
       39 min on 8 cores. The whole .ci/run on a clean clone of 8d281aa with an empty HOME took
       38 min 49 s on 8 cores, all six configurations side by side, and passed; on a19e8ae,
       36 min 38 s, also passed. That is over
       the 30-minute aim. The three function runs (15 to 16 minutes each in that run) set it;
       a 5 ns time step instead of 2 ns cut one run to about 8 minutes but moved its ripple and
       screen by 1.1 dB, so the bench keeps 2 ns.

Checks that found nothing
-------------------------

The reviewers found sound: the loop and feed-forward polarities, the output impedance at 1 MHz,
the tracking gain near one up to MHz, the noise sum, the divider, the run counts, transmission-gate
leakage and the step on b when feed-forward turns off. The pass device's leakage at ff_hot, which
they could not check without a sweep, is 3.9 uA from the gm/ID sweep, so four times it stays below
the divider's 20 uA. The resistor model makes thermal noise in .noise (own row resistor_noise,
ratio 1.00 against an ideal resistor of the same value).
