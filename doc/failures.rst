Design failures
===============

Each entry is a failure met while building the regulator, with its cause and the fix.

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
* ss_cold still read 0.22% at 1 MHz. The next section has the cause and the fix.

Ripple on err from the bias outputs
-----------------------------------

We replaced each bias input of the error amplifier in turn by a copy without ripple. With all
four quiet, err carried 0.05% at ss_cold. vbp alone put 0.4% to 0.65% on err at 1 MHz and vbn alone
about 0.45%, in opposite senses, so the 0.22% at ss_cold and the 0.05% at tt were what was left of
two large terms. The cascode biases added little.

* vbp: the filter resistor's body sat on vss. Its capacitance pulled vbp toward vss at 1 MHz and
  left 0.04% of the input ripple on vin - vbp after the 12 pF filter. The two vin-referenced
  filter resistors (vbp and vcasp) are now drawn over an nwell at vin, which cut vbp's ripple at
  the error amplifier to 0.006%.
* vbn: the summing amplifier's tail switch had its gate at vin and its source on vbn, so its
  overlap capacitance coupled 0.02% of the input ripple onto vbn. The switch now sits after the
  tail's 400 kohm resistor. What is left on vbn is the multiplier's own ripple on bn through the
  filter. The filter capacitors of vbn and vcasn went from 7 to 10 pF each; the search changed
  both together, and the bias-input tests above showed vcasn's ripple to add little to err.
* With both causes removed the row reads 0.07% to 0.09% at the three corners on the old bench.
* Longer cascodes in the multiplier made its low-frequency supply sensitivity worse, not better.
  That sensitivity (0.57% of the current per volt at ss_cold) comes from the four-unit side,
  which runs short of V_ds at 1.65 V and -40 C: a narrower diode for the NMOS cascode bias, which
  raised it by 80 mV, cut the sensitivity to 0.41%. It sets the 10 kHz ripple on err (up to 0.18%
  at ss_cold), which no row holds, and the PSR at 10 kHz keeps 7 dB to its limit.
* 14 pF on vbn and vcasn halved the ripple again but took 0.9 uA off the ss_cold start-up
  figure, because the start-up current must charge them. A local RC on the error amplifier's tail
  turned the residue's phase and raised ss_cold to 0.15%. Neither was kept.

Regulation margin
-----------------

Regulation at ff_hot is 0.94% against 1%, set by the forward DC gain of about 52. Over ten
mismatch samples at ff_hot it reads 0.89% to 1.10%. We aimed for 0.7% at the worst corner and did
not reach it. The best figure stays 0.94%, with the single 180 kohm gain resistor.

* A lag-lead gain network: 180 kohm in series with 360 kohm, with a MOS capacitor across the
  360 kohm. The mid-band gain stayed at 17.3 to 17.6, the DC gain rose to 50 to 52, regulation
  read 0.19% to 0.32% and the lowest phase margin was 68.3 degrees. The first version put the
  capacitor from the resistors' midpoint to vss. At 1 MHz err then no longer followed the quiet
  branch node, and its ripple rose to 0.3% to 0.5%. The capacitor was moved across the 360 kohm,
  with no DC across it and its nwell on the midpoint, and the ripple came back down.
* That network winds up. While the loop is saturated, at a fast power-up or when pass_off clears,
  err sits at a rail and the capacitor charges to 0.6 V. The output then overshot by 26 to 59 mV
  at 1 mA and took 40 to 60 us to come back. At no load it was still 18 to 47 mV high after
  400 us, since only the 20 uA divider can pull it down. This is the failure that the design
  review's mode case guards against, and the plain resistor shows none of it (2 mV at most).
* Anti-windup switches across the capacitor. A PMOS gated by the mirror's diode node did
  nothing, because that node does not collapse when the pair is steered. A complementary pair
  gated by err cut the overshoot to 22 to 25 mV, and the no-load output was still 15 to 19 mV
  high after 400 us. Two PMOS gated by the fold nodes left 35 to 52 mV, and their gates on the
  fold nodes upset the 1 MHz balance, so err carried 0.9% of the input ripple.
* A smaller capacitor moves the lag-lead toward the 1 mA crossover. At a quarter of the size the
  margin at 1 mA fell to 60 degrees.

A gain that rises only below the no-load crossover (3.5 to 7.5 kHz) needs its zero near 1 kHz,
about 0.9 nF of MOS capacitor (some 0.1 mm2) with the 180 kohm that sets the mid-band gain. A
clean anti-windup needs a signal that marks power-up and pass-off, routed to the error amplifier,
which changes the block's ports. We leave the margin as it is and list it as pending.

The network came back once the error amplifier had a power-good input from the bias and the
pass_off control. A hold switch shorts the 356 kohm and its capacitor whenever the loop cannot be
in regulation: while pass_off is high, until power-good has risen, while fb is outside a window
of about -2% to +4% around inp, while err sits at either rail, and for at least 20 us after the
last of these clears. The windup rows (power-up from 1 us, 100 us and 1 ms ramps, pass-off
release at 1.65 V) now hold, and regulation reads 0.19% to 0.31% over the corners on the
schematic. What failed on the way:

* The first hold switch was a low-threshold PMOS, which is not one of the specification's devices.
  A standard PMOS of 20 um in the nwell of the capacitor's node gave 7 kohm at ss_cold, but off,
  with its gate at vin, its overlap put 0.4% to 0.8% of the input ripple on err. Two fingers of
  3 um give about 23 kohm at ss_cold, which still holds every windup row, and err's ripple
  stays at 0.05% to 0.28% on the schematic.
* The window detectors first took their pull-up bias from vbp. Every fF from vbp to a node other
  than vin put about 0.1% of the input ripple on err, and the timer's capacitor to vss put 1.4%.
  The timer's capacitor now goes to vin and the pull-ups have their own mirror.
* The fb window first had pfet diodes as the pair's loads, which put 1.1% to 2.3% of the input
  ripple on err through the pair's overlap on fb. Its drains are now held up by mirrored shares
  of its tail and sit at vin in range.
* The high-rail detector on the window's own tail latched the window low at DC. It now compares
  err with a follower of inp. Acting on the timer node directly, it charged the timer as soon as
  pass_off cleared and cut the hold to 1 to 3 us.
* With the hold logic in, the regulator's operating point at ss_cold and no load did not always
  converge from a supply at its full value. The power-up bench therefore takes the output's final
  value from the mean of its own last 20 us and not from an operating point.

Noise of the folding sources
----------------------------

The stretch noise row (35 uVrms) misses at 39.1 uVrms at tt and 43.7 at ff_hot. The folding
sources and their mirror are the largest contributor (23.9 uV at tt). We tried one change on the
schematic of f3f399b: the folding sources at four times their gate area (W 80 um, L 2 um in place
of 30 um at 1 um), with W set so that the no-load output at tt stays where it was.

* Noise fell from 39.1 to 38.2 uVrms at tt, from 36.0 to 35.0 at ss_cold and from 43.8 to
  43.5 at ff_hot, so the row still misses at every corner but ss_cold.
* The longer devices no longer track the bias unit at L = 1 um over the corners. The no-load
  output at 1.8 V at ff_hot moved from 1.4217 to 1.4244 V, 0.2 points further from 1.4 V.

The change was not kept: it gains at most 1 uV, costs about 300 um2, and moves the output's
spread the wrong way. The row stayed on the pending list until the lag-lead network with its
hold came in: in the sign-off run of f92ecd3 the extracted regulator reads 28.2 uVrms at tt and
29.8 at ff_hot, and the row is met.

Trimmed screen at 1.65 V
------------------------

The trim search picks its code at 1.75 V and 20 mA, where the PSR rows start. At ss_cold it
picks code 3 on the extracted regulator (sign-off run of f92ecd3), and the screen taken at the
corner's own input (1.65 V, 20 mA), as the screen row takes it, reads 9.2 dB against 12 dB. At
1.75 V the same code gives 26.0 dB. At
1.65 V and 20 mA the pass device at ss_cold is close to the end of its headroom, where its g_ds
and g_m move apart fastest, so one code cannot centre both inputs. The row stays on the pending
list with its figure.

Error amplifier bench at the wrong operating point
--------------------------------------------------

The error amplifier's bench held fb at the reference with the pass device's drain tied to 1.4 V,
so err sat at its open-loop balance. In the regulator the loop puts err at 0.80 to 1.06 V
depending on the corner and load. At ff 85 C and 1.65 V the bench's err of 1.01 V left the summing
device M1 28 mV from triode, and err read 0.85% of the input ripple. The bench now closes the loop
at DC through the divider with the real output capacitor and load, and opens it above 1 Hz. The
gain, pole and ripple are all taken at the operating point that the regulator gives the block.

At that operating point the balance between the fold nodes, the off PMOS drains and the summing
device's gate-drain coupling holds only within about 0.2% of the input ripple over corners, inputs
and loads. Three searches over 20 to 25 pairs of balance widths each, run while the lag-lead gain
network recorded under "Regulation margin" was in place (at 1 MHz it is the same 180 kohm), found
at best 0.178% over the PSR rows' inputs (1.75 and 1.95 V) and loads, and 0.198% over 1.65, 1.75
and 1.95 V at 20 mA. The present pair (32 um on both) holds 0.173% at the PSR rows' conditions and
reads 0.29% at ss_cold, 1.65 V and 20 mA, where no PSR row applies. The err_ripple row is held over
the whole input range at the PSR rows' loads, so it misses at 1.65 V and stays on the pending list.

Start-up device for the cascode bias
------------------------------------

A second start-up device from vin into the cascode bias cni would have sped up the bias, which
spends most of its start-up time raising cni on the assist current. At ss_cold it brought the
multiplier into a state with bp at 0 V and 0.9 uA in the reference, so it was removed.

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

Resistor units against their model
----------------------------------

When the resistors were rewritten as the units drawn, the unit lengths were first worked out
from the generic res_high_po model, while extraction names a 0.35 um body
sky130_fd_pr__res_high_po_0p35, whose head and sheet resistance differ. A 17.25 um unit read
18.1 kohm at tt instead of 19.8, which would have taken the error amplifier's gain from 17.2 to
15.9.

* Fix: every unit is written under the name that extraction gives it, and each length was
  checked in a .op at tt. The gain and level-shift units are 18.95 um long. The divider, tail and
  filter units kept their lengths, so R_F1 is 437 kohm, R_T 354 kohm and the bias filters
  177 and 355 kohm. alpha is a ratio of equal units and did not move.

Finger width of the drawn bias devices
--------------------------------------

The first drawing of atril_bias split wide devices into narrower fingers than the schematic's.
The kit's models are binned by finger width, so two 5 um fingers carry 4.8% less current than
one 10 um finger, and four 5 um PMOS fingers 32% more. The reference current rose 9% and the
regulator dropped out at ss_cold.

* Fix: every device is drawn in fingers of its schematic width, and the schematic's nf says how
  many.

Ripple on err from the drawn bias wiring
----------------------------------------

With the three blocks extracted, err carries 0.36 to 0.73% of the input ripple at 1 MHz on
every corner, input and load, against 0.05 to 0.29% on the schematic. Extracting one block at a
time (tt, 1.8 V, 20 mA) gave 0.065% with atril_ea alone, 0.38% with atril_ff alone and 0.60% with
atril_bias alone. Magic puts part of each wire's capacitance on the substrate even over the
nwell, so vbp and vcasp, which follow vin, gained 4.3 and 3.8 fF to vss. Their ripple roughly
doubled (vbp 0.054 to 0.102%), and the folding sources turned it into err ripple. In atril_ff,
1.4 fF between M1's poly fingers and its own drain strips couples err to the gate.

* A sweep of the balance devices' finger (16 to 32 um, all three blocks extracted) left at least
  0.49% at tt, with the minimum near 20 um.
* vbp's and vcasp's capacitors to vin raised from 20 units to 31, 42 and 53 (up to about 32 pF
  each), with the balance finger at 20 to 24 um. 53 units and a 22 um finger gave 0.05% at tt,
  0.14 to 0.19% at ff_hot and 0.31% at ss_cold and 1.65 V. But the larger filter capacitors hold
  bp through its filter resistor for longer after a fast supply ramp, and the bias current 20 us
  after a 1 us ramp at ss_cold fell to 2.6 uA (5.5 uA at 31 units, where err still read 0.27 to
  0.34%).
* Not fixed. The capacitors are back at 20 units and the balance finger at 24 um. The row stays
  on the pending list with these figures. The next attempt is to keep the wiring of vbp and vcasp
  off the substrate (a vin-tied shield under the tracks) rather than add capacitance.

Test register loses a frame after two load strobes
--------------------------------------------------

The register clears its shift side after every sle by a toggle that sle sets and the next sclk
edge copies. The first version flipped the toggle on each sle, so two sle pulses with no clock
between them brought it back to its copy. The next frame was then counted on top of the last
one (9 bits, rejected), and the read-back on sdo was not reloaded. The self-checking bench found
531 failures from this in its "sle without clocks" cases.

* Fix: sle sets the toggle to the inverse of the sclk side's copy, so any number of strobes
  leaves the two apart until the next clock.

Model parameters from loads fitted at one frequency
---------------------------------------------------

The first behavioural model ran each block with only its output free and loaded the bias lines
by a capacitor to vin and one to vss, fitted at 1 MHz from the amplifiers' own benches. It read
-53.8 dB at tt, 1.75 V and 20 mA against -62.8 dB on the transistors, and a second cut with fb's
impedance added still missed by 6.3 dB. The error amplifier's cascode gates see sources that
follow vin with gain, so vcasn's load carried -0.44% of the input ripple where the regulator has
+0.08%, and the amplifier's input coupled vin into fb through the divider's 8.6 kohm.

* Fix: every block runs with all its ports held at the regulator's operating point, one port at a
  time carrying the AC source, and the model writes Kirchhoff's current law at each node between
  blocks from those currents. The equation's parameters come from eliminating the reference and
  fb nodes, and the model agrees with the transistors within 0.01 dB.

Co-simulated register held at x
-------------------------------

In the first function bench with the register, rst_n was low from time zero. Icarus resets the
flip-flops only on a falling edge of rst_n, so every output stayed x, which the output bridges
passed on as a low level, and the register ignored every frame.

* Fix: the bench's rst_n starts high for 1 ns and then falls, so the reset takes effect. The
  register itself needs no change: on silicon the power-on reset pulses rst_n.

Drawing the pass device
-----------------------

* Rows of 76 fingers are about 35 um long. With well taps only at the row ends, the middle of each
  row was more than 15 um from an n-tap and Magic reported LU.3. The nwell now has a tap ring with
  strips below the array, between rows 3 and 4 and above it.
* Abutting tap strips left met1 0.12 um apart at their joints, because every tap strip insets its
  met1 by 0.06 um. Each joint now has a met1 patch, and the strips abut instead of overlapping so
  that their contacts stay on one pitch.
* The gate grid's capacitance had to be read before the rest was wired, but an extraction is
  written only when LVS matches. The fingers, the gate grid, the straps and the combs were drawn
  first and extracted against a one-device netlist, which read 186 fF on the gate. The finished
  cell reads 198 fF, of which about 110 fF is the gate bars and poly beyond the diffusion and about
  76 fF the coupling over the diffusion. Narrower straps changed it by less than 2 fF.
* The regulation bench includes only the top level, so the pass device's first configuration,
  which listed four cells, had no test buffer and ngspice stopped on an unknown subcircuit. Every
  configuration that runs the whole regulator now lists all five cells with their layouts.

Drawing the test buffer
-----------------------

* A tap strip 0.45 um above a channel's last track left a 0.2 um notch between two via2 pads on
  the met3 spine that joins them (met3.2). Every tap strip now sits 0.6 um above the last track.
* The far end of each 20.9 um Miller capacitor was more than 15 um from its well's only tap
  (LU.3). Each capacitor well now has a tap at both ends.
* The input pairs are drawn as four 10 um fingers and the Miller capacitors as two 12.5 um
  fingers, while the netlist first gave each as one device. The kit's models are binned by finger
  width, as the bias drawing showed, so the netlist now carries the drawn nf for each of them.

Size check of the pass device
-----------------------------

The gm/ID target (``make gmid``) compared the pass device's whole line in the netlist with the
sweep's chosen size, junction areas included. Once the netlist carried the drawn cell's source area
(sources outermost in every row, 361.9 um2 against the sweep's 353.8 um2), the check failed
although width, length and finger count were unchanged.

* Fix: the check holds w, l and nf to the sweep's choice, and the junction areas are those drawn.
  A netlist with nf=600 still fails it.
