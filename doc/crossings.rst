Crossings
=========

The three sign-off corners tie process, temperature, supply and passives together. We ran each
block's shortest bench once more at the crossings that those corners leave out, with the rows of
that block held to their limits. The configuration is ``crossings/atril_crossings.toml`` and the
run is ``make crossings``, which CI never runs. It ran twice: on the schematic netlists of commit
57575c9 (junction areas and estimated wire loads, no layout), and on the extracted regulator of
commit c47785c, with all five blocks drawn and extracted by Magic with wiring capacitance.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Temperature
     - Input
     - Resistors and capacitors
   * - ss_cold_rlow
     - ss
     - -40 C
     - 1.65 V
     - low
   * - ff_hot_1v65
     - ff
     - 85 C
     - 1.65 V
     - low
   * - ff_hot_rhigh
     - ff
     - 85 C
     - 1.95 V
     - high
   * - tt_rhigh
     - tt
     - 25 C
     - 1.8 V
     - high
   * - tt_rlow
     - tt
     - 25 C
     - 1.8 V
     - low

Rows that name their own input (regulation, the summing stage at 1.65 V, the PSR rows at 1.75 and
1.95 V) run at that input at every crossing. The PSR rows ran at 1 and 20 mA with both ESR ends.

Results on the extracted regulator
----------------------------------

Figures from ``make crossings`` on commit c47785c, copied from that run's spec/values.csv. Two
figures in a cell are 1 and 20 mA, or ESR 10 and 200 mohm, as the row says. M1's saturation
margin is a device figure, which extraction renumbers, so it is taken on the schematic only (table
below and ``make review``).

.. list-table::
   :header-rows: 1
   :widths: 10 28 9 10 10 10 10 10

   * - Block
     - Figure
     - Limit
     - ss_cold_rlow
     - ff_hot_1v65
     - ff_hot_rhigh
     - tt_rhigh
     - tt_rlow
   * - atril_bias
     - Reference current after a 1 us ramp (uA)
     - at least 5
     - 10.52
     - 14.03
     - 10.11
     - 9.18
     - 12.76
   * - atril_ea
     - Gain, 20 mA
     - 15 to 19
     - 16.74
     - 17.31
     - 17.82
     - 17.46
     - 17.05
   * - atril_ea
     - Output pole, 20 mA (MHz)
     - at least 3
     - 8.26
     - 7.32
     - 5.58
     - 6.03
     - 7.97
   * - atril_ea
     - Supply ripple at err at 1 MHz, 1 / 20 mA (%)
     - at most 0.2
     - **0.458** / **0.502**
     - **0.299** / **0.374**
     - **0.582** / **0.609**
     - **0.552** / **0.581**
     - **0.394** / **0.419**
   * - atril_ff
     - Gate pole, 20 mA (MHz)
     - at least 5
     - 7.41
     - 6.68
     - 5.07
     - 5.29
     - 7.04
   * - atril_ff
     - Summing gain A_s, 20 mA
     - 3 to 4.5
     - 3.24
     - 3.72
     - 3.70
     - 3.72
     - 3.69
   * - atril_ff
     - I_tail R_L against V_sg, 1.65 V, 20 mA
     - at least 1.2
     - 1.39
     - 2.60
     - 2.50
     - 1.80
     - 1.89
   * - loop
     - Phase margin, 20 mA, ESR 10 / 200 mohm (deg)
     - at least 45
     - 72.7 / 86.7
     - 73.0 / 96.0
     - 64.3 / 84.9
     - 62.9 / 77.8
     - 70.7 / 82.1
   * - atril_pass
     - Regulation (%)
     - at most 1
     - 0.549
     - 0.912
     - 0.942
     - 0.673
     - 0.664
   * - atril_pass
     - No-load output at 1.65 and 1.95 V (%)
     - at most 1
     - 0.012
     - 0.045
     - 0.051
     - 0.0016
     - 0.0031
   * - atril_tbuf
     - Phase margin into 20 pF (deg)
     - at least 45
     - 70.2
     - 65.3
     - 68.4
     - 73.3
     - 69.8
   * - regulator
     - PSR at 1 MHz, worst over 1.75 and 1.95 V (dB)
     - at most -40
     - -66.1
     - -55.2
     - -55.6
     - -63.8
     - -62.3
   * - regulator
     - PSR at 10 kHz, worst over 1.75 and 1.95 V (dB)
     - at most -50
     - -58.4
     - -57.0
     - -58.4
     - -66.4
     - -69.3
   * - regulator
     - Feed-forward screen at the crossing's input, ESR 10 / 200 mohm (dB)
     - at least 12 at tt
     - **6.9** / **6.9**
     - **4.1** / **4.0**
     - **10.2** / **10.2**
     - 17.3 / 17.3
     - 14.7 / 14.7
   * - regulator
     - Feed-forward screen at 1.75 V, ESR 10 / 200 mohm (dB)
     - at least 12 at tt
     - 15.7 / 15.7
     - **6.9** / **6.8**
     - **7.7** / **7.7**
     - 14.3 / 14.3
     - 12.4 / 12.4

No block stopped working at any crossing, and every row of the specification that applies there
holds: PSR at 1 MHz -55.2 dB and at 10 kHz -57.0 dB at worst, regulation 0.942% at worst
(ff_hot_rhigh), loop margin 62.9 deg at worst (tt_rhigh). The gate pole is thinnest at
ff_hot_rhigh, 5.07 MHz against 5 MHz, where R_L is high and the pass device's drawn gate grid adds
198 fF. The figures in bold miss a limit and are listed below. The verdict of the run is FAIL, on
err_ripple and on the two screen rows, since the crossings configuration has no pending list.

Results on the schematic
------------------------

All figures in this table are from the schematic (commit 57575c9). Two figures in a cell are 1
and 20 mA, or ESR 10 and 200 mohm, as the row says. The figures were copied from that run's logs.

.. list-table::
   :header-rows: 1
   :widths: 10 28 9 10 10 10 10 10

   * - Block
     - Figure
     - Limit
     - ss_cold_rlow
     - ff_hot_1v65
     - ff_hot_rhigh
     - tt_rhigh
     - tt_rlow
   * - atril_bias
     - Reference current after a 1 us ramp (uA)
     - at least 5
     - 10.37
     - 13.66
     - 9.77
     - 8.93
     - 12.51
   * - atril_ea
     - Gain, 20 mA
     - 15 to 19
     - 16.76
     - 17.16
     - 17.56
     - 17.31
     - 17.00
   * - atril_ea
     - Output pole, 20 mA (MHz)
     - at least 3
     - 11.2
     - 9.91
     - 7.59
     - 8.30
     - 10.9
   * - atril_ea
     - Supply ripple at err at 1 MHz, 1 / 20 mA (%)
     - at most 0.2
     - 0.149 / 0.043
     - **0.201** / 0.136
     - 0.154 / 0.187
     - 0.134 / 0.165
     - 0.138 / 0.116
   * - atril_ff
     - Gate pole, 20 mA (MHz)
     - at least 5
     - 7.64
     - 6.82
     - 5.14
     - 5.40
     - 7.23
   * - atril_ff
     - Summing gain A_s, 20 mA
     - 3 to 4.5
     - 3.15
     - 3.63
     - 3.64
     - 3.65
     - 3.59
   * - atril_ff
     - I_tail R_L against V_sg, 1.65 V, 20 mA
     - at least 1.2
     - 1.39
     - 2.58
     - 2.48
     - 1.80
     - 1.88
   * - atril_ff
     - M1 above saturation, 1.65 V, 20 mA (V)
     - at least 0
     - 0.160
     - 0.538
     - 0.550
     - 0.356
     - 0.345
   * - loop
     - Phase margin, 20 mA, ESR 10 / 200 mohm (deg)
     - at least 45
     - 75.8 / 92.0
     - 76.1 / 101.7
     - 68.3 / 90.6
     - 67.2 / 83.4
     - 74.2 / 87.6
   * - atril_pass
     - Regulation (%)
     - at most 1
     - 0.566
     - 0.940
     - 0.971
     - 0.695
     - 0.687
   * - atril_pass
     - No-load output at 1.65 and 1.95 V (%)
     - at most 1
     - 0.011
     - 0.045
     - 0.051
     - 0.0015
     - 0.0032
   * - atril_tbuf
     - Phase margin into 20 pF (deg)
     - at least 45
     - 68.1
     - 67.4
     - 70.6
     - 75.4
     - 71.8
   * - regulator
     - PSR at 1 MHz, worst over 1.75 and 1.95 V (dB)
     - at most -40
     - -63.9
     - -57.3
     - -58.2
     - -68.0
     - -67.7
   * - regulator
     - PSR at 10 kHz, worst over 1.75 and 1.95 V (dB)
     - at most -50
     - -58.6
     - -57.0
     - -58.3
     - -66.4
     - -69.4
   * - regulator
     - Feed-forward screen at the crossing's input, ESR 10 / 200 mohm (dB)
     - at least 12 at tt
     - **7.6** / **7.6**
     - **4.5** / **4.5**
     - 12.8 / 12.8
     - 26.5 / 26.5
     - 22.2 / 22.2
   * - regulator
     - Feed-forward screen at 1.75 V, ESR 10 / 200 mohm (dB)
     - at least 12 at tt
     - 23.2 / 23.2
     - **8.1** / **8.1**
     - **9.4** / **9.4**
     - 21.7 / 21.7
     - 16.8 / 16.8

On the schematic too, no block stopped working and every row of the specification that applies
there held.

Listed misses
-------------

**Supply ripple at err.** On the extracted regulator err carries 0.30 to 0.61% of the input
ripple at every crossing, as it does at the three corners (0.30 to 0.70%), so this design target
is missed everywhere and stands on the pending list with the attempts to meet it. On the
schematic it missed only at ff_hot_1v65 at 1 mA, 0.201% against 0.2%. The ripple that reaches err
at 1 MHz is the sum of three capacitive currents: the fold nodes' junctions to vss, the off PMOS
drains that inject from vin, and the summing device's gate-drain capacitance, whose gate carries
the input ripple. The balance of these holds within about 0.2% of the input ripple over process,
temperature, supply and load, so at this crossing the figure sits at the limit. The whole
regulator's PSR at 1 MHz there is -57.3 dB, 17 dB inside its row. The balance is set again on the
extracted error amplifier, where wiring adds to each of the three currents.

**Feed-forward screen on fast silicon at 85 C, and at 1.65 V input.** The specification states
the screen at the typical corner, where it reads 16.1 dB on the extracted regulator (14.7 dB at
worst over mismatch; 26.4 dB on the schematic). Extracted, it falls to 6.8 to 7.7 dB on fast
silicon at 85 C and 1.75 V (10.2 dB at 1.95 V with high resistors) and to 4.0 to 6.9 dB at 1.65 V
input, and it holds with 12.4 to 17.3 dB at tt with either resistor corner. The schematic figures
follow. At
85 C on fast silicon the cancellation with feed-forward on is shallower (-57.3 to -60.0 dB at
1.75 V and 20 mA, against -48.8 to -50.7 dB with it off), so the screen falls to 8.1 to 9.4 dB at
1.75 V (12.8 dB at 1.95 V). At 1.65 V input the pass device is in triode at 20 mA, g_ds/g_m is far
from the fixed k, and the screen falls to 4.5 to 7.6 dB. No PSR row applies at 1.65 V. The PSR
rows themselves hold at every crossing. A tester limit of 12 dB is therefore good for parts
screened near room temperature at 1.8 V, and it would reject good fast parts screened hot.

**Regulation at ff_hot_rhigh: 0.942% extracted (0.971% on the schematic).** It meets the 1% row
with 6% to spare. The thin margin is
part of the regulation margin item on the pending list.

Bench at the regulator's operating point
----------------------------------------

The first run of this configuration read 0.85% of err ripple at ff_hot_1v65. The error amplifier's
bench then held fb at the reference, so err sat at its open-loop balance of 1.01 V, where the
summing device M1 was 28 mV from triode at 1.65 V input and its gate-drain coupling put the gate's
ripple on err. In the regulator the loop holds err at 0.80 to 0.89 V there. The bench now closes
the loop at DC through the divider and opens it above 1 Hz, so every block sits at the operating
point that the regulator gives it. The table above comes from that bench.
