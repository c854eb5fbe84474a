Atril datasheet
===============

Atril is a 1.4 V, 20 mA low-dropout regulator for SKY130 (sky130A). It follows an on-chip buck
converter and feeds noise-sensitive bias and RF blocks, so its main figure is supply rejection at
1 MHz. It uses feed-forward ripple cancellation ("High Performance Circuits for Power Management
and Millimeter Wave Applications", sections 2.1.3 and 2.2): a summing amplifier drives the PMOS
pass device's gate with the error signal plus a scaled copy of the input ripple, so that the ripple
through the pass device's transconductance and through its drain conductance cancel at the output.

The IP contains the error amplifier (atril_ea), the summing amplifier (atril_ff), the bias
(atril_bias), the pass device with its divider (atril_pass), the test buffer (atril_tbuf) and a
serial test register (atril_treg). The reference and the output capacitor are outside it.

Every figure below says where it comes from: the extracted regulator (all five blocks drawn and
extracted by Magic with wiring capacitance, the wires between them estimated at the top level), the
schematic, or the behavioural model.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 60

   * - Pin
     - Type
     - Function
   * - vin
     - supply
     - Input, 1.65 to 1.95 V, from the buck converter
   * - vss
     - ground
     - Ground and substrate
   * - vout
     - output
     - 1.4 V, up to 20 mA, to the external 1 uF capacitor
   * - vref
     - input
     - 1.2 V reference
   * - atb
     - analog output
     - Analog test pin, high impedance while the test bus is off
   * - sclk, sdi, sle, rst_n
     - digital input
     - Test register: clock, data, load strobe, reset (active low, pulled down in atril_tbuf)
   * - sdo
     - digital output
     - Test register read-back

The register drives the eight analog control inputs of the regulator's top level (ff_off, pass_off,
atb_en, atb_sel0, atb_sel1, ff_trim0, ff_trim1, ff_trim2). Digital levels are 0 V and vin.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Quantity
     - Value
   * - Input
     - 1.65 to 1.95 V, 1.8 V nominal, with buck ripple
   * - Output
     - 1.4 V (1.2 V reference times 7/6)
   * - Load
     - 0 to 20 mA
   * - Temperature
     - -40 to 85 C
   * - Output capacitor
     - 1 uF, ESR 10 to 200 mohm
   * - Reference
     - 1.2 V through 1 kohm
   * - Corners of the figures
     - tt (1.8 V, 25 C), ss_cold (ss, 1.65 V, -40 C, resistors and capacitors high),
       ff_hot (ff, 1.95 V, 85 C, resistors and capacitors low)

Rows that name an input voltage run at that input at every corner, for example the PSR rows at
1.75 and 1.95 V.

Test register
-------------

The register is loaded by the tester. A frame is 11 bits on sdi, sampled on rising edges of sclk,
first bit first: key (1010), mode[1:0], node[1:0], ff_trim[2:0]. A rising edge of sle takes the
frame only if exactly 11 bits came in since the last sle or reset and the key is right. Otherwise
nothing changes, so a cut frame or a noisy bus cannot turn the pass device off. Every frame taken
loads ff_trim, whatever its mode, so the tester sends the part's trim code in each frame. While a
frame is shifted in, sdo shifts out the present state as a frame (1010, mode, node, ff_trim), one
bit after each rising edge of sclk. rst_n resets the register to normal mode with the test bus off
and ff_trim at 100. It is pulled down in atril_tbuf, so an undriven pin holds reset, and the chip's
power-on reset must pulse it. The host must reload the trim after every reset.

.. list-table::
   :header-rows: 1
   :widths: 8 26 10 10 10 14

   * - mode
     - Name
     - ff_off
     - pass_off
     - atb_en
     - atb_sel[1:0]
   * - 00
     - Normal
     - 0
     - 0
     - 0
     - 00
   * - 01
     - Feed-forward off (tester's screen)
     - 1
     - 0
     - 0
     - 00
   * - 10
     - Pass device off, for leakage
     - 0
     - 1
     - 0
     - 00
   * - 11
     - Node to the test pin
     - 0
     - 0
     - 1
     - node: 0 fb, 1 err, 2 gate, 3 vcm

The tester takes the screen's ripple only after the anti-windup hold has let go, which is well
after the output has settled.

ff_trim sets the feed-forward ratio k. Each set bit shorts a segment of R_F1 at its vin end (bit 0
four units, bit 1 eight, bit 2 sixteen), so R_F1 is 55 - 4 code units of 11.2 kohm and k runs from
0.72 (code 0) to 1.37 (code 7) times its value at the reset code 4.

The tester's clock is sclk at 10 MHz. sle is pulsed between sclk edges, and the flow's constraints
put it 25 ns after a falling edge of sclk.

Electrical characteristics
--------------------------

The table is of the sign-off run of commit c47785c (``signoff run signoff/atril.toml``) on the
extracted regulator, before the error amplifier's lag-lead network with its anti-windup hold, the
feed-forward trim and the new zero capacitor were added. The sign-off run of commit f92ecd3, with
those parts drawn and extracted, read: regulation 0.19% to 0.31% (ff_hot), output noise
28.2 uVrms at tt and 29.8 at ff_hot (so the stretch row of 35 uVrms is met), PSR at 1 MHz
-58.0 dB at worst (ff_hot, 20 mA, 1.75 V), PSR at 10 kHz -60.4 dB (ss_cold, 1 mA), loop phase
margin 61.6 deg (ss_cold, 20 mA), summing pole 5.55 MHz (ss_cold), step 4.9 mV, quiescent
current 270.8 uA, the feed-forward screen 23.1 dB over ten samples, and the whole regulator from
a supply ramp -49.4 dB at tt. Of its new own rows, the power-up overshoot read 6.2 mV and the
pass-off release overshoot 9.0 mV at worst (both ff_hot), and regulation over 20 mismatch samples
at ff_hot 0.29% to 0.33%; the trimmed figures are under Feed-forward trim below.

The table gives every row of the specification and of the project's own design targets, with the
worst figure at each corner over the row's loads, inputs and ESR ends. A blank cell is a corner
that the row does not run at: the specification states those rows at the typical corner, or the
bench is digital, or the row is a mismatch run at the corner that it names. The register rows
come from Icarus and the stock OpenROAD flow in the same run.

.. include:: datasheet_rows.rst

In the c47785c run the supply ripple at err (0.30 to 0.70% over every corner, input and load,
against the 0.2% design target) was the one row missed. It is a design target of the error
amplifier, not a row of the specification, and the PSR rows that it serves held with 7 dB
(10 kHz) and 15 dB (1 MHz) to spare. The attempts to meet it are recorded in the design failures.
In the f92ecd3 run it reads 0.30 to 0.61%, with one more point at 84% where the operating point
did not converge, and the screen through the register at tt and the trimmed screen at ss_cold and
1.65 V are missed as well; Open items below lists them.

Supply rejection
----------------

.. image:: figures/psr.png

PSR against frequency at 1.75 V input, 20 mA and 10 mohm ESR, with the feed-forward path on and
off, on the extracted regulator (``make datasheet`` on commit c47785c, bench ffoff). At 1 MHz the
cancellation gives 13.4 dB at tt at this input (16.1 dB at 1.8 V, the screen row's condition),
17.1 dB at ss_cold and 6.9 dB at ff_hot.
The fast, hot corner gains least, because g_ds/g_m of the pass device rises to 0.21 there while
the feed-forward gain k stays near 0.14, which the design centres on the typical corner.

Feed-forward trim
-----------------

The cancellation ratio k depends on g_ds/g_m of the pass device, which runs from 0.11 at ss_cold
to 0.21 at ff_hot at 20 mA, so a part can be trimmed with ff_trim. The trim search (bench trim)
steps the eight codes at 20 mA, 1.75 V and 10 mohm, keeps the code with the lowest PSR at 1 MHz,
and then reads every point of the PSR rows and the screen with that code. A production tester
finds the code the same way with the screen's ripple source. Figures from the sign-off run of
commit f92ecd3 on the extracted regulator:

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Code found (model's code)
     - 4 (4)
     - 3 (3)
     - 7 (7)
   * - Worst PSR at 1 MHz over the PSR rows' points
     - -67.1 dB
     - -62.1 dB
     - -70.1 dB
   * - Worst PSR at 10 kHz over the same points
     - -74.9 dB
     - -65.7 dB
     - -76.2 dB
   * - Screen at the corner's input, 20 mA
     - 26.7 dB
     - 9.2 dB
     - 19.4 dB
   * - Screen at 1.75 V, 20 mA
     - 25.6 dB
     - 26.0 dB
     - 21.0 dB

The model steps the same codes through the summing amplifier's block bench and predicts the code
from its own PSR at 1 MHz (figure trim_code of the model bench at 1.75 V). On the extracted regulator of the same run the model names code 4 at tt, 3 at ss_cold and 7 at ff_hot; it agrees with the search at every corner.

Noise
-----

.. image:: figures/noise.png

Output noise density at 10 mA on the extracted regulator (``make datasheet`` on commit c47785c,
bench noise). In the sign-off run of commit f92ecd3, with the lag-lead network and its hold, the
trim and the new zero capacitor drawn and extracted, the output noise from 10 Hz to 100 kHz at
10 mA reads 28.2 uVrms at tt and 29.8 uVrms at ff_hot, the worst corner, so the stretch row of
35 uVrms is met.

The breakdown below is of the circuit before those parts. It comes from .noise on the schematic
(``make noise-parts`` on commit 152a318, whose circuits are those of c47785c), because extraction
renames the devices. The schematic's totals are within 0.1 uVrms of the extracted regulator's of
c47785c (39.1, 36.0 and 43.7 uVrms).

.. list-table::
   :header-rows: 1
   :widths: 44 12 12 12

   * - Contributor, 10 Hz to 100 kHz at 10 mA (uVrms)
     - tt
     - ss_cold
     - ff_hot
   * - Error amplifier folding sources and mirror
     - 23.9
     - 22.5
     - 25.4
   * - Bias and vcm
     - 18.1
     - 16.2
     - 22.8
   * - Error amplifier cascodes and tail
     - 17.2
     - 14.2
     - 19.8
   * - Error amplifier input pair
     - 16.1
     - 15.3
     - 16.9
   * - Summing stage and feed-forward divider
     - 7.2
     - 7.8
     - 6.8
   * - Output divider
     - 4.4
     - 4.0
     - 4.5
   * - Reference resistor
     - 1.5
     - 1.3
     - 1.6
   * - Gain and level-shift resistors, pass device, test buffer
     - 1.3
     - 1.2
     - 1.4
   * - Total
     - 39.1
     - 35.9
     - 43.8

In that circuit the input pair's noise is 83 to 87% flicker noise, but the pair is not the
largest contributor: the folding sources, the bias and the cascodes together carry three quarters
of the power.

Load step and start-up
----------------------

.. image:: figures/step.png

Output for a 1 to 20 mA step and back with 100 ns edges, 10 mohm ESR, on the extracted regulator
(``make datasheet`` on commit c47785c, bench step). The worst excursion over both ESR ends is 5.5 mV (ff_hot)
against 30 mV.

.. image:: figures/startup.png

The function bench on the extracted regulator (``make datasheet`` on commit c47785c, bench
function): the input ramps to
its corner's value in 10 us with 20 mV of 1 MHz ripple, rst_n is released at 11 us, and the test
register then takes four frames at 60, 75, 81 and 84 us (feed-forward off, normal, pass device off,
normal). The output comes within 2% of 1.4 V at 21.7 us at tt, 43.2 us at ss_cold and 16.8 us at
ff_hot, without overshoot, as the bias starts and the summing tail comes up through its RC. After
the pass device is turned on again it is back within 2% in 7.5 us at tt, 13.6 us at ss_cold and
4.5 us at ff_hot, having fallen to 1.32, 1.27 and 1.35 V, because the tail restarts through the
same RC. In that run the 1 MHz ripple at the output read -70.5 dB at tt with the feed-forward on
and -52.3 dB with it off, a screen of 18.2 dB taken through the register.

With the lag-lead network and its hold (sign-off run of commit f92ecd3, extracted), the same
sequence gives -49.4 dB at tt with the feed-forward on and -55.1 dB with it off, a screen of
-5.7 dB. In this sequence the feed-forward-on window ends while the anti-windup hold lets go, so
these figures describe the release. The PSR rows and the screen are steady-state figures, taken
after the hold has let go.

Mismatch
--------

Ten fixed-seed samples on the extracted regulator, from the sign-off run of commit c47785c:

.. list-table::
   :header-rows: 1
   :widths: 50 18 18

   * - Row
     - Worst
     - Limit
   * - PSR at 1 MHz, 20 mA, 1.75 V, 200 mohm, tt
     - -63.8 dB
     - at most -40 dB
   * - Feed-forward screen, 20 mA, both ESR ends, tt
     - 14.7 dB
     - at least 12 dB
   * - Bias current after a 1 us and a 100 us ramp, ss_cold
     - 6.65 uA
     - at least 5 uA
   * - No-load output at 1.8 V against 1.4 V, without trim, tt
     - 0.78%
     - within 2%

Crossings
---------

Each block's shortest bench was run once at the crossings that the three corners leave out (ss at
-40 C with low resistors, ff at 85 C and 1.65 V, ff at 85 C with high resistors, tt with high and
with low resistors), on the extracted regulator of commit c47785c (``make crossings``) and before
on the schematic netlists of commit 57575c9. No block stopped working and every PSR, noise,
regulation and stability row held. Regulation reads 0.942% at ff with high resistors and the gate
pole 5.07 MHz there. The feed-forward screen, which the specification states at the typical
corner, holds with 12.4 to 17.3 dB at tt with either resistor corner but falls to 6.8 to 7.7 dB
on fast silicon at 85 C and 1.75 V and to 4.0 to 6.9 dB at 1.65 V. A tester limit of 12 dB on the
screen is therefore good only for parts screened near room temperature at 1.8 V.

Behavioural model
-----------------

The model (model/atril.py, numpy and scipy) describes the regulator by the feed-forward LDO's
equation for PSR ("High Performance Circuits for Power Management and Millimeter Wave
Applications", section 2.2, equation 2.20), extended with the tracking gain t of the summing
stage, the error amplifier's supply coupling e, the ripple that vcm and vbn bring to the gate,
err's coupling from the gate through M1, and the output network:

.. code-block:: text

   v_out / v_in = g_m r / (Y_L + Y_pass + g_ds + g_m A_s A_EA beta / (1 - A_s c))
   r = 1 + g_ds / g_m - (t + k + k_ref - A_s e) / (1 - A_s c),   k = A_b alpha

Its parameters come from block benches in the same command run (bench model). Each block runs
alone with every port held at the voltages of the regulator's operating point at that corner and
input, one port at a time carrying the AC source. The model writes the current balance at each node
between blocks from those currents, and the parameters follow from eliminating fb, vcm and the
bias lines. The same benches give each block's noise currents into its ports with their
correlation, which the model takes through the closed loop, and the pass device's V_sg at the
regulation row's two points, which the forward gain turns into the output error.

At 20 mA and 10 mohm (bench model, sign-off run of commit 940d4fb):

.. list-table::
   :header-rows: 1
   :widths: 14 8 14 14 10 12 12 10 10

   * - Corner
     - Input
     - Model PSR at 1 MHz
     - Transistors
     - Screen, model
     - Noise, model
     - Noise, .noise
     - t, real part at 1 MHz
     - k, real part at 1 MHz
   * - tt
     - 1.75 V
     - -62.80 dB
     - -62.80 dB
     - 13.4 dB
     - 38.6 uV
     - 38.7 uV
     - 0.973
     - 0.156
   * - tt
     - 1.95 V
     - -75.28 dB
     - -75.28 dB
     - 24.6 dB
     - 38.6 uV
     - 38.8 uV
     - 0.980
     - 0.161
   * - ss_cold
     - 1.75 V
     - -66.74 dB
     - -66.75 dB
     - 17.2 dB
     - 36.3 uV
     - 36.4 uV
     - 0.964
     - 0.146
   * - ss_cold
     - 1.95 V
     - -69.34 dB
     - -69.34 dB
     - 18.1 dB
     - 36.2 uV
     - 36.3 uV
     - 0.976
     - 0.153
   * - ff_hot
     - 1.75 V
     - -55.10 dB
     - -55.10 dB
     - 7.0 dB
     - 42.9 uV
     - 43.0 uV
     - 0.979
     - 0.138
   * - ff_hot
     - 1.95 V
     - -58.26 dB
     - -58.26 dB
     - 9.1 dB
     - 43.0 uV
     - 43.1 uV
     - 0.983
     - 0.141

The model agrees with the transistors within 0.003 dB at every corner and input, against the 3 dB
of the model_agreement row, because the block benches hold every port and so miss no coupling
between blocks. What is left out is err's pull on the output through fb and the output's pull on
the gate through the pass device's gate-drain capacitance. The noise is the model's at its own
operating point, 20 mA, beside the regulator's .noise at the same point. At tt and 1.8 V the
model predicts a screen of 15.9 dB against 15.6 dB from the ffoff bench, and with R_F1 at half its
value (fault_rf1_half_model) it predicts 4.5 dB, so the fault fails the model's own row. Its output
error from no load at 1.8 V to 20 mA at 1.65 V is 0.67% at tt (regulation row 0.67%), 0.59 to
0.62% at ss_cold (0.56%) and 0.79% at ff_hot (0.91%): the model's forward gain is taken at 20 mA,
where the summing pair's gain is highest.

The table comes from the run with three blocks drawn. In the sign-off run of commit c47785c, with
all five blocks drawn and extracted, the model again agrees within 0.000 to 0.003 dB. It reads
-63.14, -67.06 and -55.22 dB at 1.75 V (tt, ss_cold, ff_hot), predicts a screen of 16.4 dB at tt
and 1.8 V against 16.1 dB from the ffoff bench, and 4.25 dB with R_F1 at half its value.

At tt, 1.75 V and 20 mA the parameters are g_m 156 mS, g_ds/g_m 0.151, A_s 3.70 with its pole at
6.3 MHz, alpha 0.051, A_EA 17.5 with its pole at 8.5 MHz, e 0.93% of the input at 1 MHz, c 0.91%,
and vcm and vbn bring 0.76% of the input to the gate. The residue is 4.3% of g_m.

Ripple record
-------------

``make ripple`` runs the model bench at each corner at 1.8 V and puts 10 ms of a modelled buck
waveform through the model: a 1 MHz triangle of 30 mV peak to peak with its harmonics, and a 1 to
20 mA load step with 100 ns edges at 4 ms. The model is linear about its 20 mA operating point, so
the step shows the output's move by the loop's output impedance there and not the larger dip that
the transistors give when the step starts from 1 mA (4.1 to 5.5 mV in the step row).

.. list-table::
   :header-rows: 1
   :widths: 16 22 24 20

   * - Corner
     - Ripple at 1 MHz
     - Output ripple, peak to peak
     - Move for the step
   * - tt
     - -65.8 dB
     - 13.4 uV
     - 2.2 mV
   * - ss_cold
     - -74.3 dB
     - 5.7 uV
     - 2.2 mV
   * - ff_hot
     - -56.3 dB
     - 39.4 uV
     - 2.5 mV

.. image:: figures/ripple.png

These are model figures from ``make ripple`` on commit 940d4fb.

Test register and its flow
--------------------------

The register (rtl/atril_treg.sv) has a self-checking Icarus bench around an independent model of
the register: every mode and node entered and left, cut and long frames, every wrong key, sle
without clocks, reset in mid-frame and with sle high, back-to-back frames, a frame after a
rejected one, read-back on sdo bit by bit, every ff_trim code, old 8-bit frames, and random steps
from a fixed seed. It made 9776 checks with no failure in the sign-off run of f92ecd3, and the reset
test found no unknown output after reset. With the reset value of ff_off planted at 1
(fault_register_reset) the bench reported 1158 failures in a run outside CI.

The kit's stock OpenROAD flow takes the register on sky130_fd_sc_hd (flow/run.sh). The
constraints give sclk a 100 ns period and sle a clock of the same period that rises 25 ns after
sclk's falling edge, with 5% early and late derates on cells and nets. The flow repairs at the
slow corner (ss, -40 C, 1.60 V, the nearest view below vin's 1.65 V floor) and the fast one
(ff, -40 C, 1.95 V), and the final design is timed at each alone.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Figure (sign-off run of commit f92ecd3)
     - Value
   * - Routing violations
     - 0
   * - Worst setup slack, slow corner
     - 14.19 ns
   * - Worst hold slack, fast corner
     - 0.221 ns
   * - Flip-flops
     - 36
   * - Cell area
     - 1652 um2 in a 70 um by 70 um die

Layout
------

.. image:: figures/core.png

All five blocks are drawn, each by its own gdstk script under layout/ over one primitives module
(``make gds``). Each passes DRC in KLayout and Magic with no error and matches its schematic in
LVS in its own configuration of kind analog, where its row holds on the extraction. The top level
only wires the blocks and stays a schematic, with the wires between blocks estimated in
ip/atril_wires.spice.

.. list-table::
   :header-rows: 1
   :widths: 16 26 14 20

   * - Cell
     - Row on its extraction
     - Area
     - Extracted wiring
   * - atril_ea
     - loop phase margin 66.1 deg
     - 2,767 um2
     - 264 fF
   * - atril_ff
     - summing pole 5.56 MHz
     - 3,294 um2
     - 222 fF
   * - atril_bias
     - bias current 7.31 uA
     - 37,170 um2
     - 2,755 fF
   * - atril_pass
     - regulation 0.91%
     - 3,323 um2
     - 995 fF
   * - atril_tbuf
     - buffer phase margin 65.1 deg
     - 8,269 um2
     - 1,016 fF

The rows are the worst over the three corners, from the runs of each block's own configuration
on commit c47785c (atril_tbuf) and 07908b4 (the others, with the same circuits and layout).

The pass device is eight rows of 76 fingers with a shorted dummy at each row end. Its vin and out
currents are collected by met2 straps over each row and met3 combs with 4 um buses, sized by the
kit's DC current-density rule for 20 mA at 85 C. Its gate bars are taken at both ends of every row
to met2 gate columns, which add 198 fF to the gate, and the divider's top is taken at the out pin,
where the load connects. The test buffer places its four transmission gates in columns separated
by vss posts, with err (n1) and the pass gate (n2) at opposite ends, and the extraction shows no
capacitance between n1, n2 and atb.

Open items
----------

The pending list (signoff/pending) holds what is not met or not built. Figures are from the
sign-off run of commit f92ecd3 on the extracted regulator unless an item names another run.

* The error amplifier's supply ripple at 1 MHz, 0.30 to 0.61% against its 0.2% design target,
  after the attempts in the design failures, and 84% at one point (ss_cold, 1.65 V, 5 mA) whose
  operating point did not converge.
* The screen through the test register at tt in the function bench's sequence, -5.7 dB against
  12 dB. Its feed-forward-on window ends while the anti-windup hold lets go; the .ac screen at tt
  reads 23.1 dB over ten samples and 26.7 dB with the searched code.
* The feed-forward screen with the searched trim code at ss_cold and 1.65 V input, 9.2 dB against
  12 dB (26.0 dB at 1.75 V).
* The feed-forward screen at the crossings of fast silicon and 85 C and at 1.65 V input
  (``make crossings`` on c47785c).
* The regulator's operating point at ss_cold, which does not always converge from a supply at
  its full value with the anti-windup logic in.
* CI time: the whole .ci/run on a clean clone of f92ecd3 took 93 min 54 s on 8 cores against the
  30-minute aim.
* The trimmed on-chip reference, not built; the regulator takes its 1.2 V through the vref pin.
* The design review's findings DR24, DR25 and DR28, which wait for that reference, and the
  reference's own current in DR26.
