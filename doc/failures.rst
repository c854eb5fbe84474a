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

Bench measurement errors
------------------------

* The first ripple measurement of the function bench correlated the whole output with the 1 MHz
  phasor, so the 1.4 V level leaked into the result (-34.5 dB against -69.7 dB). The bench now
  removes each signal's mean over the window first.
* The first loop bench took the current-injection ratio with the wrong sign and read a loop gain
  of -6 dB at 100 Hz. The ratio is now the current into the divider over the current into the
  error amplifier.
