Design failures
===============

Each entry is a failure met while building the first-cut regulator, with its cause and the fix.

Ripple on err from the level shift
----------------------------------

The error amplifier's output must sit near 1 V so that the summing device M1 keeps its headroom.
A resistor in the left branch of the cascode mirror lifts the mirror's reference node to that
level. Supply ripple moves the fold nodes, whose capacitance to ground then pulls a common-mode
current through both branches. The resistor turned that current into 0.7% of the input ripple on
err at 1 MHz, against a target of 0.2%.

* A stacked NMOS diode in place of the resistor cut the ripple to 0.22% but put err at 1.38 V,
  which would push M1 into triode.
* A 5 pF bypass from the reference node to ground stopped the mirror from copying the left
  branch's share, so the right branch's share reached err in full (1.4%).
* Fix: an off PMOS of 32 um sits on each branch node with its gate, source and well at vin. Its
  drain junction injects a current from the supply that balances the one the fold node draws.
  The ripple at err fell to 0.06% at the typical corner.
* At ff_hot the balance devices, first drawn at L = 0.15 um, leaked about 0.1 uA each. Their
  drain-induced leakage followed the supply and put 2% of the ripple on err at 10 kHz. At
  L = 1 um the leakage is gone and ff_hot reads 0.08%.
* ss_cold still reads 0.22% at 1 MHz, of which 0.16% is already there at 10 kHz: the bias's
  vin - vbp ripple moves the folding sources' current. This stays open.

Summing stage out of room
-------------------------

* The pass device came out of the gm/ID sweeps at 2.43 mm (2.7 pF of gate), wider than the plan's
  1.2 to 2 mm, because 20 mA at ss_cold and 1.65 V must flow at 1.15 V of V_sg.
* With 15 tail units and 11 kohm the gate pole at ss_cold was 5.46 MHz, A_s fell to 2.4 and
  I_tail R_L to 1.16 times V_sg there, and regulation at ff_hot read 1.03%. Eighteen units
  (180 uA) and 10.6 kohm give 5.69 MHz, A_s of 3.13, 1.32 times V_sg and 0.94%.
* With vcm at 0.85 V the summing tail sat 17 mV above saturation at tt with no load, where M2
  carries most of the tail. vcm is now 0.9 V. M1 keeps 0.17 V of margin at ss_cold.

Operating point latched low
---------------------------

With an ideal current sink as the load, the operating point of the whole regulator at 1 mA
converged to a state with the pass device off and the output at -2.4 V. The negative nodes
turned on the test buffer's off transmission gates, which pulled vcm below ground. The benches
now load the output with an electronic load that runs out of headroom below about 0.1 V, which
leaves no such solution.

Bias generator
--------------

* With only one side of the beta multiplier cascoded it had a stable low-current state. Both
  sides now carry equal cascodes.
* The loop that sets vcasp had no phase margin near 45 MHz until a MOS capacitor was placed
  from its inner node to vin.
* The start-up device first sensed vbn, which rises while the start-up current alone holds it,
  so it released too early. It now senses the cascode bias.
* A plain source follower for vcm could not hold 0.85 V at ss_cold and 1.65 V, and its 2 kohm
  against the feed-forward divider gave about 1% ripple. vcm is a shunt regulator instead.

Test buffer
-----------

* With its logic at L = 0.15 um the block drew 245 nA when off at ff_hot. At L = 0.5 um it draws
  0.5 nA.
* A single pull-down device at L = 20 um gave NaN at ss_cold with no drain voltage. Four devices
  at L = 10 um in series work.
* Trapezoidal integration left a decaying 7 to 9 mV error on one probed node at ss_cold. The
  bench's transient uses gear.

Bench measurement errors
------------------------

* The first ripple measurement of the function bench correlated the whole output with the 1 MHz
  phasor, so the 1.4 V level leaked into the result (-34.5 dB against -69.7 dB). The bench now
  removes each signal's mean over the window first.
* The first loop bench took the current-injection ratio with the wrong sign and read a loop gain
  of -6 dB at 100 Hz. The ratio is now the current into the divider over the current into the
  error amplifier.
