Design review
=============

The plan was reviewed before any circuit work by reviewers who had no part in it. They worked
concrete cases through it by hand and reported only faults they could show. A second reading of
the plan later added one more case (DR13). The plan was corrected for every finding, and no limit
of the specification was eased.

The results below come from the schematic netlists (junction areas and estimated wire loads, no
layout). "Sign-off run" is ``signoff run signoff/atril.toml``; "review run" is ``make review``,
which keeps each output in ``build/review/NAME.txt`` under the name given in brackets.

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
     - Review runs ``ffop`` at ss_cold 1.65 V 20 mA, ff_hot 1.75 V 1 and 20 mA, ff_hot 1.95 V no
       load [dr1_*]. Own rows summing_swing and summing_headroom at every corner. Sign-off rows
       regulation, load_step, psr at ss_cold.
     - At ss_cold, 1.65 V, 20 mA: I_tail R_L is 1.32 times V_sg, gate at 0.50 V, M1 0.17 V above
       saturation, tail 0.11 V above. At ff_hot, 1.95 V, no load the tail sits 10 mV inside
       triode (204 uA, against 219 uA at 1.75 V and 20 mA), and at 1.75 V, 1 mA it is 8 mV above
       saturation. No row is affected. At ss_cold regulation is 0.58%, the load step 4.2 mV,
       and PSR at worst -58.3 dB at 10 kHz and -62.7 dB at 1 MHz.
   * - DR2
     - high
     - The gate pole was planned at 5.3 MHz at tt against a 5 MHz row at every corner, with the
       pass device in triode at ss_cold.
     - Size for 5.5 MHz at ss_cold, 1.65 V, 20 mA with wire and mux load.
     - Sign-off row ff_pole (loop bench ffpole_mhz) at every corner; the extracted atril_ff
       comes with the drawn core.
     - 5.69 MHz at ss_cold, 6.15 MHz at tt. The pass device came out at 2.43 mm (2.7 pF of
       gate), so R_L is 10.6 kohm and the tail 180 uA. Extracted run: pending.
   * - DR3
     - high
     - At 10 kHz PSR is about r/(beta A_EA A_s); -50 dB needs the residue r at or below 0.1
       everywhere.
     - Budget r at every load, input and corner. Pass device out of triode at 1.75 V and
       20 mA. k centred on the spread of r.
     - Review runs ``psr`` at ss_cold 1.75 V 20 mA and ff_hot 1.95 V 1 mA, ESR 10 mohm, and
       ``passop`` for g_ds/g_m [dr3_*].
     - -76.9 dB and -57.4 dB. g_ds/g_m spans 0.097 to 0.148 at ss_cold and 0.18 at ff_hot;
       k = 0.17 sits in that spread. Worst psr_10khz over all 36 runs: -56.9 dB.
   * - DR4
     - high
     - 30 to 40 dB of error amplifier gain puts the crossover near 3 MHz with 20 to 50 degrees.
     - A_EA 15 to 19 at every corner, set by a resistor. Output pole at least 3 MHz and 2.5
       times the crossover.
     - Own rows ea_gain and ea_pole (``ea`` bench). Sign-off rows loop_stability at both ESR
       ends, regulation at ss_cold.
     - A_EA 17.2 to 17.5, pole 7.9 to 10.1 MHz. With 10 mohm of ESR the crossover at 20 mA is
       1.2 to 1.35 MHz, so the pole is at least 5.8 times higher. With 200 mohm the ESR zero
       flattens the loop gain near unity and the crossover moves to 4.9 to 5.9 MHz, where the
       margin is 85 to 96 deg. Phase margin at least 69.9 deg over all 18 runs. Regulation 0.58%
       at ss_cold, 0.94% at ff_hot.
   * - DR5
     - high
     - R_F2 returns divider ripple into vcm; a resistive vcm puts 5% of vin on the gate.
     - vcm from a low-impedance regulator in atril_bias with MOS bypass.
     - Own rows vcm_ripple and vcm_ripple_10khz (``psr`` bench) at every PSR condition.
       Sign-off rows psr_10khz at 1 mA, ffoff at tt.
     - vcm carries at most 0.21% of the ripple at 1 MHz and 0.14% at 10 kHz. vcm is a shunt
       regulator rather than a follower, because a follower's gate would need about 1.6 V at
       ss_cold. ffoff 26.2 dB.
   * - DR6
     - medium
     - 1% of vin on err at 1 MHz would use up the residue that the 12 dB screen leaves.
     - At most 0.2% on err. k and the zero set from the whole regulator.
     - Own row err_ripple (``ea`` bench). ``ffoff`` prints err/vin beside delta_db.
     - 0.05% at tt, 0.08% at ff_hot, 0.22% at ss_cold, so the row is on the pending list.
       ffoff 26.2 dB at both ESR ends.
   * - DR7
     - medium
     - Key 1010 repeats under a 2-bit shift, so a cut frame can switch the pass device off.
     - Bit counter; a frame is taken only after exactly 8 sclk edges.
     - Register bench with every cut length.
     - Not built yet. The rule stands in the plan; the register is on the pending list.
   * - DR8
     - medium
     - Leaving pass-off or at start-up, the gate falls to 0 V and the output overshoots, then
       takes milliseconds to recover at no load.
     - pass_off also turns the summing tail off; the tail comes up through an RC on its bias.
     - Review runs ``mode``, pass_off 1 to 0 and a 1 us supply ramp, at ff_hot with no load and
       1 mA [dr8_*].
     - Overshoot at most 1.9 mV, no recovery time. The 1 uF still has to charge, so the peak
       input current is 220 to 320 mA for a few microseconds. A longer soft start would need a
       larger tail RC.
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
     - 7.78 uA at ss_cold with the 1 us ramp, 10.4 uA at tt.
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
       noise 44.5 uVrms at worst.

Checks that found nothing
-------------------------

The reviewers found sound: the loop and feed-forward polarities, the output impedance at 1 MHz,
the tracking gain near one up to MHz, the noise sum, the divider, the run counts, transmission-gate
leakage and the step on b when feed-forward turns off. The pass device's leakage at ff_hot, which
they could not check without a sweep, is 3.9 uA from the gm/ID sweep, so four times it stays below
the divider's 20 uA. The resistor model makes thermal noise in .noise (own row resistor_noise,
ratio 1.00 against an ideal resistor of the same value).
