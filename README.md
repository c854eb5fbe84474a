# Atril

Atril is a 1.4 V, 20 mA low-dropout regulator IP for SKY130 (sky130A). It sits after an on-chip buck converter and feeds noise-sensitive bias and RF blocks, so its main figure is supply rejection at 1 MHz, where the buck's ripple lies and an ordinary LDO has lost its loop gain. It uses feed-forward ripple cancellation: a summing amplifier drives the gate of the PMOS pass device with the error signal plus a scaled copy of the input ripple, so that the ripple through the pass device's transconductance and through its drain conductance cancel at the output ("High Performance Circuits for Power Management and Millimeter Wave Applications", sections 2.1.3 and 2.2).

Input is 1.65 to 1.95 V, temperature -40 to 85 C. The reference (1.2 V) and the 1 uF output capacitor with its 10 to 200 mohm ESR are parts of the testbenches, not of the IP.

## Block diagram

```
 vin ──────┬──────────────────────┬──────────────────┬─────────────────────┐
           │                      │ R_L         R_F1 ┤ ff_off switch       │
 vref ──► inp                     │                  b ── R_F2 ── vcm      │
           atril_ea ─── err ──► atril_ff ─── gate ───────────────► atril_pass ── vout ── 1 uF + ESR, load
 fb ────► inn                                                          │
  ▲                                                             divider│
  └─────────────────────────────── fb ◄─────────────────────────────────┘

 atril_bias ── vbn vbp vcasn vcasp vcm ──► atril_ea, atril_ff, atril_tbuf
 atril_bias ── pg ──► atril_ea ◄── pass_off       test register ── ff_trim[2:0] ──► atril_ff
 atril_tbuf ◄── fb, err, gate, vcm     ──► atb pin (20 pF)
```

| Cell | Function |
|---|---|
| atril_bias | Beta-multiplier constant-g_m bias with start-up and power-good, cascode bias voltages, vcm shunt regulator (0.9 V) |
| atril_ea | Folded-cascode error amplifier, NMOS input, mid-band gain set to 17 by a resistor, lag-lead network that triples the DC gain, with its anti-windup hold |
| atril_ff | Summing amplifier: degenerated NMOS pair, M1 into R_L from vin, M2 straight to vin; feed-forward divider with its zero and its three-bit trim |
| atril_pass | pfet_01v8 pass device, 2432 um at 0.15 um, output divider, pass-off switch |
| atril_tbuf | Transmission-gate mux with its decoder and a two-stage Miller buffer to the test pin |
| atril_ldo | Top level, wires the five cells |
| atril_treg | Serial test register in SystemVerilog (rtl/), in the vin domain, which drives the eight controls |

The top-level ports are vin, vss, vout, vref, atb, ff_off, pass_off, atb_en, atb_sel0, atb_sel1, rst_n, ff_trim0, ff_trim1 and ff_trim2. The controls are active high at 0 V or vin. The function bench co-simulates the test register in Icarus through ngspice's d_cosim and enters each mode by a frame. The other benches drive the controls through 1 kohm at their values, since a co-simulated register sits at reset in an .ac or .noise run. The datasheet (doc/datasheet.rst) gives the pins, the register map and every figure at each corner.

## Results

The first two tables come from one run of `signoff run signoff/atril.toml` on commit c47785c, before the error amplifier's lag-lead network with its anti-windup hold, the feed-forward trim and the new zero capacitor were added. The sign-off run of commit f92ecd3 in a clean-clone CI run, with those parts drawn and extracted, read: regulation 0.19% to 0.31% (ff_hot), output noise 28.2 uVrms at tt and 29.8 at ff_hot (the stretch row of 35 uVrms is now met), PSR at 1 MHz -58.0 dB at worst (ff_hot, 20 mA, 1.75 V), PSR at 10 kHz -60.4 dB (ss_cold, 1 mA), loop phase margin 61.6 deg (ss_cold, 20 mA), summing pole 5.55 MHz (ss_cold), step 4.9 mV, quiescent current 270.8 uA, the feed-forward screen 23.1 dB over ten samples, and the whole regulator from a supply ramp -49.4 dB at tt. In that run the screen through the test register at tt read -5.7 dB, and one error-amplifier point at ss_cold did not converge and gave no figure; both are on the pending list. In the c47785c run, with all five blocks drawn (`make gds`) and extracted by Magic with wiring capacitance, so every whole-regulator row runs on the extracted regulator. Only the wires between the blocks are estimates (ip/atril_wires.spice), since the top level is a schematic. The corners are tt (1.8 V, 25 C), ss_cold (ss, 1.65 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.95 V, 85 C, low). Supply-dependent rows also run at the input voltages that they name. The worst value is over every corner and condition of the row.

| Row | Limit | tt | Worst | Status |
|---|---|---|---|---|
| PSR at 1 MHz, 1 to 20 mA, 1.75 to 1.95 V | at most -40 dB | -63.1 dB | -55.2 dB (ff_hot, 20 mA, 1.75 V) | met |
| PSR at 10 kHz, same conditions | at most -50 dB | -66.5 dB | -57.0 dB (ff_hot, 1 mA, 1.75 V) | met |
| PSR at 1 MHz over mismatch, 10 samples | at most -40 dB | -63.8 dB | -63.8 dB | met |
| PSR worsens with feed-forward off, 1 MHz, 20 mA | at least 12 dB | 16.1 dB | 16.1 dB | met |
| Output noise, 10 Hz to 100 kHz, 10 mA | at most 60 uVrms | 39.1 uVrms | 43.7 uVrms (ff_hot) | met |
| Regulation, 1.65 V and 20 mA against no load at 1.8 V | at most 1% | 0.67% | 0.91% (ff_hot) | met |
| No-load output at 1.65 and 1.95 V | at most 1% | 0.002% | 0.045% (ff_hot) | met |
| Excursion, 1 to 20 mA step in 100 ns | at most 30 mV | 4.4 mV | 5.5 mV (ff_hot) | met |
| Quiescent current, no load, test buffer off | at most 300 uA | 270 uA | | met |
| Whole regulator from a supply ramp, 1 MHz ripple at the output | at most -40 dB | -70.5 dB | | met |
| Whole regulator from a supply ramp, output against 1.4 V at 10 mA | at most 2% | 0.17% | 0.80% (ff_hot) | met |
| Loop phase margin, 0 to 20 mA, both ESR ends | at least 45 deg | 66.6 deg | 66.1 deg (ss_cold) | met |
| Summing amplifier pole, 20 mA | at least 5 MHz | 6.02 MHz | 5.56 MHz (ss_cold) | met |
| Test buffer phase margin | at least 45 deg | 71.6 deg | 65.1 deg (ff_hot) | met |
| Bias current after 1 us and 100 us supply ramps | at least 5 uA | 10.6 uA | 7.31 uA (ss_cold) | met |
| Stretch: PSR at 1 MHz | at most -50 dB | -63.1 dB | -55.2 dB | met |
| Stretch: output noise | at most 35 uVrms | 39.1 uVrms | 43.7 uVrms | missed |
| Model PSR at 1 MHz and 20 mA against the transistors, 1.75 and 1.95 V | within 3 dB | 0.000 dB | 0.003 dB (ss_cold, 1.75 V) | met |
| Test register's self-checking bench (Icarus), failures | 0 | 0 | | met |
| Unknown register outputs after reset (Icarus) | 0 | 0 | | met |
| Register in the stock OpenROAD flow: routing violations | 0 | 0 | | met |
| Register: worst setup slack, slow and fast corners, 5% derate | at least 0 | 14.71 ns | | met |
| Register: worst hold slack, slow and fast corners, 5% derate | at least 0 | 0.214 ns | | met |

Each block also has its own configuration of kind analog (signoff/atril_ea.toml, atril_ff.toml, atril_bias.toml, atril_pass.toml, atril_tbuf.toml), in which it passes DRC in KLayout and Magic with no error, matches its schematic in LVS, and holds its row on the extraction. The figures below come from their runs on commit c47785c (atril_tbuf) and 07908b4 (the other four, with the same circuits and layout). The layout of atril_ea, atril_ff and atril_bias is the same as before it was split into one file a block, shape for shape on the GDS, so their DRC, LVS and extraction did not change:

| Block | Row | Worst | Area | Extracted wiring |
|---|---|---|---|---|
| atril_ea | loop phase margin | 66.1 deg (ss_cold, 20 mA) | 2,767 um2 | 264 fF |
| atril_ff | summing amplifier pole | 5.56 MHz (ss_cold) | 3,294 um2 | 222 fF |
| atril_bias | bias current after a supply ramp | 7.31 uA (ss_cold, 1 us) | 37,170 um2 | 2,755 fF |
| atril_pass | regulation | 0.91% (ff_hot) | 3,323 um2 | 995 fF, of which 198 fF on the gate |
| atril_tbuf | test buffer phase margin | 65.1 deg (ff_hot) | 8,269 um2 | 1,016 fF |

The lag-lead network in the error amplifier triples the loop's DC gain below a few kHz, and its anti-windup hold keeps the capacitor shorted whenever the loop cannot be in regulation, so regulation now has about 70% of margin at the worst corner. The design target is 0.5% at every corner. How the network first wound up, and what the hold needed, is recorded under "Regulation margin" in the design failures. The divider senses out at the out pin, where the load connects, so the drop along the pass device's straps lies inside the loop. With the pass device's wire resistance extracted as well, regulation at ss_cold moves from 0.560% to 0.577% (one run outside CI, design review DR34).

The configuration also holds the project's own rows. The rows down to the resistor noise come from the c47785c run, where every one was met except the error amplifier's supply ripple; the rows below it come from the f92ecd3 run:

| Own row | Limit | Worst |
|---|---|---|
| Error amplifier gain, every corner | 15 to 19 | 17.04 to 17.34 |
| Error amplifier output pole | at least 3 MHz | 6.40 MHz (ss_cold) |
| Supply ripple at err at 1 MHz, 1.65 to 1.95 V, 1 to 20 mA | at most 0.2% | 0.30% to 0.70% (0.70% at ss_cold, 20 mA, 1.65 V), missed |
| vcm ripple at 1 MHz and 10 kHz | at most 0.5% | 0.31% (ss_cold, 1 MHz) |
| Summing gain and swing | 3 to 4.5; 1.2 | 3.19; 1.32 (ss_cold) |
| Feed-forward screen over 10 mismatch samples, tt | at least 12 dB | 14.7 dB |
| Bias start-up over 10 mismatch samples, ss_cold, both ramps | at least 5 uA | 6.65 uA |
| No-load output at 1.8 V against 1.4 V over 10 mismatch samples, tt | within 2% | 0.78% |
| 1 MHz ripple of the whole regulator from a supply ramp, every corner | at most -40 dB | -60.3 dB (ff_hot) |
| Screen through the test register: 1 MHz ripple with feed-forward off against on in one transient, tt | at least 12 dB | 18.2 dB |
| The model's prediction of the screen, 1 MHz, 20 mA, tt | at least 12 dB | 16.4 dB |
| res_high_po noise against 4kTR | 0.9 to 1.1 | 1.00 |
| Regulation over 20 mismatch samples, ff_hot (design target 0.5% at every corner) | at most 1% | 0.29% to 0.33% |
| Overshoot at power-up from 1 us, 100 us and 1 ms ramps, no load and 1 mA | at most 30 mV | 6.2 mV (ff_hot, 1 mA, 1 us) |
| Output within 1% of its final value from 100 us after the ramp | at most 1% | 0.12% (ff_hot, no load) |
| Overshoot after 50 us of pass_off, 1.65 V, no load to 20 mA | at most 30 mV | 9.0 mV (ff_hot, no load) |
| Output within 1% of its final value from 100 us after the release | at most 1% | 0.55% (ff_hot, no load) |
| PSR at 1 MHz with the searched ff_trim code, every point of the PSR rows | at most -60 dB | -62.1 dB (ss_cold, code 3); -67.1 at tt (code 4), -70.1 at ff_hot (code 7) |
| PSR at 10 kHz with the searched code | at most -50 dB | -65.7 dB (ss_cold) |
| Feed-forward screen with the searched code, at the corner's input | at least 12 dB | 9.2 dB (ss_cold, 1.65 V), missed; 26.7 at tt, 19.4 at ff_hot |
| PSR at 1 MHz with the code searched on each of 10 mismatch samples, ff_hot | at most -60 dB | -66.5 dB (code 7 on every sample) |

Three planted faults run in the same configuration, and each fails its row: R_F1 at half its value fails the screen (3.8 dB) and the model's own row (4.3 dB), and the register reset with ff_off set fails the register's bench (949 failures). The hold switch's driver that never pulls low (fault_hold_switch) runs there too and must fail the power-up overshoot row (52.5 mV on the schematic). A further fault, the bias start-up device that never fires, and a fifth, one drain of the error amplifier's pair strapped to the other side in the layout, run in the bias's and the amplifier's own configurations.

## Behavioural model

model/atril.py describes the regulator by the feed-forward LDO's PSR equation ("High Performance Circuits for Power Management and Millimeter Wave Applications", section 2.2, equation 2.20), extended with the summing stage's tracking gain, the error amplifier's supply coupling, the ripple of vcm and vbn, err's coupling from the gate and the output network. It also gives the output noise and the output error. The command bench model (model/bench.py) runs every block alone at the regulator's operating point at each corner and input, takes the model's parameters from those runs, and prints the model's PSR at 1 MHz beside the regulator's own .ac of the same run. `make ripple` puts 10 ms of a modelled buck waveform and a load step through the model at each corner; its figures are in the datasheet.

The summing device's saturation margin is a device figure, so it is measured in the review run on the schematic (`make review`, bench ffdev) and is no longer a row of the sign-off run.

The crossings of process, temperature, supply and resistors that the three corners do not reach are recorded in the crossings note under doc. They were run outside CI with `make crossings`, first on the schematic netlists and again on the extracted regulator.

Everything that is not met or not built yet is listed in `signoff/pending`, which `make test` prints.

## Use

```
make          # the whole regulator's benches at the typical corner, with their results
make test     # the drawn blocks, sizing sweeps, the project's tests, sign-off of every configuration, the pending list
```

`make datasheet` runs the benches behind the datasheet's curves at each corner on the extracted regulator and redraws them in doc/figures; `make ripple` runs the model's ripple record and `make noise-parts` the output noise by contributor. `make review` runs the design review's operating-point, error-amplifier and mode benches outside CI, on the schematic in their own configuration (review/atril_review.toml), since they read devices by name, and keeps their output in build/review. `make crossings` runs each block's shortest bench at the crossings, also outside CI. `make gds` writes the five drawn blocks to build/gds, and `make figures` redraws the gm/ID plot and the picture of the drawn blocks in doc/figures.

The project needs:
- ngspice (45 was used) and the SKY130 kit under `$PDK_ROOT` (sky130A);
- `signoff`, the sign-off command, which runs the benches at every corner and holds each figure to the specification. Only a last line that reads `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list;
- Magic, Netgen and KLayout, which signoff runs for extraction, LVS and DRC;
- Icarus Verilog (13 was used), whose ngspice module runs the co-simulated register, and the OpenROAD flow scripts under `$FLOW_HOME` with their OpenROAD and Yosys, for the register's stock flow;
- Python 3 with numpy, scipy, matplotlib, pytest and gdstk, which the Makefile installs from PyPI into build/venv.

## Layout of the repository

| Folder | Contents |
|---|---|
| ip/ | The hand-written SPICE cells, the top level and its wire estimates |
| layout/ | One gdstk script a block, over one primitives module (layout/primitives.py) |
| review/ | The design review's configuration, which runs on the schematic and never in CI |
| benches/ | ngspice testbenches, one per bench of the configuration |
| signoff/ | The sign-off configurations, the locked limits files and the pending list |
| crossings/ | The configuration of the crossings, which CI never runs |
| scripts/ | gm/ID sweeps that size the pass device, the design review runs, the register's bench runner, the datasheet's figures and table, the noise breakdown |
| model/ | The behavioural model, its command bench and block decks, and the ripple record |
| rtl/ | The test register |
| verif/ | The register's self-checking bench and reset test |
| flow/ | The register's run through the stock OpenROAD flow, its constraints and settings |
| tests/ | Tests of the Python measurement code, their inputs in tests/cases, and the planted faults in tests/faults |
| doc/ | Datasheet, design review, design failures, crossings, figures |
