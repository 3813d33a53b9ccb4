# lagless-preamp

lagless-preamp is a hard analog macro for SKY130 (1.8 V devices, 1.7 to 1.95 V, -40 to 105 C). It holds one channel of a current-sensitive preamplifier and CR-RC^2 shaper for photodiodes and scintillator pads of 10 to 30 pF, with a 5-bit trim of the preamplifier's output operating point and a StrongARM comparator for the trim search. The channel reaches 1934 electrons rms at 20 pF with a 52.1 ns peaking time (extracted preamplifier core and DAC, tt), has a low-gain range that holds four times the charge, and can be powered down. Its datasheet is `doc/datasheet.md`.

The preamplifier follows the GaAs current-sensitive preamplifier of Camin, Fedyakin and Pessina ("Monolithic current-sensitive preamplifier for the Accordion LAr calorimeter", sections 2 and 3): a wide input device with a dual cascode drives a high-impedance gain node, and a source follower closes the loop through a feedback resistor with its capacitor, so a large pulse never saturates an integrator.

## Block diagram

```
              Cf 0.2 pF, Cf2 0.65 pF (mim)       range
          +------||-------+-------------------o
          +----/\/\/\-----+ Rf 100 kohm, Rf2 32 kohm (res_high_po), switched in by range
          |               |
 in o-----+--[xm1 + 2 cascodes, injector, cascode load, Cc, Cc2]--hg--[follower A, second sink]--+-- pre --> comparator + <-- vref
 (Cd)     |                                                        [follower B]-- preb --> CR + Sallen-Key --> out
          +-- trimdac (sinks code x 45 nA, x 180 nA in the low range) <-- trim[4:0]         base <-- baseline buffer
 bias (beta multiplier, start-up) --> preamp_bias (mirrors, cascode gates, filters) --> preamplifier core
                                  --> 10 uA to the shaper, 0.72 uA (2.9 uA in the low range) to the DAC reference
 pd stops every current; comparator clk <-- clk_cmp, --> cmp (low in power-down)
 trim_sar (SystemVerilog, outside the macro): cmp in, trim[4:0] and clk_cmp out
```

## How it works

A positive charge arriving as current into `in` moves `pre` down by Rf times the current, and the feedback pole Rf Cf = 20 ns turns a short pulse into a 20 ns exponential. Most of the 0.8 mA of the input device is injected at its drain by a degenerated PMOS source, so the cascodes and the load carry 0.2 mA and the gain node keeps a high impedance under 1.7 V. The loop crosses over at 18 to 55 MHz with 76.3 to 82.2 degrees of phase margin over Cd 10 to 30 pF and the corners (loop bench on the extracted core and DAC, in the sign-off run named under Key parameters).

The load is a low-voltage PMOS cascode, not the bootstrapped current source of the GaAs design. That source needs a follower whose output sits above the gain node, which depletion devices allow and enhancement devices under 1.7 V do not. The cascode holds the load's own Vds constant in the same way and gives 74.7 dB of DC loop gain at tt (69.6 dB at ff_hot), from the same loop bench runs.

The preamplifier is split in two cells. The core (`preamp`) holds every device on the signal path and is drawn. Its bias (`preamp_bias`) holds the mirrors, the cascode-gate resistors and the large MOS filter capacitors that keep the reference noise below the shaper's band, and stays schematic.

Follower B drives the shaper, whose CR and two-pole Sallen-Key form one network around a two-stage Miller amplifier, so the CR is not loaded. The specification asks for a single-stage OTA there. At the network's impedance a single stage would need about 17 mS to hold `out` against the current that the preamplifier's edge drives through the Sallen-Key's feedback capacitor, which does not fit in the channel's 1.5 mA, so the second stage was added and reviewed (`doc/design_review.rst`). An RC low-pass behind the loop (0.4 kohm, 9.8 pF) takes the amplifier's own edge and its noise above the band off `out`. The CR returns its signal current to `base`, which a level-shifted flipped follower (45 uA at tt) holds stiff from a 5 uA diode reference filtered near 60 kHz. The shaper holds 5,000 um2 of MOS capacitors and 16,717 um2 of MIM capacitors, where the passive baseline it replaced needed 56,000 um2 of MOS capacitance (`doc/notes/shaper-baseline-buffer.md`). The 1 ns response peaks 52.1 ns after the pulse at tt. The response at `out` is bipolar, because the CR blocks the area of the current pulse.

The beta multiplier's 1/f noise becomes a relative noise of every current it sets, and through `ishp` and the reference stack it moves `base`, which reaches `out` unshaped. Its devices and the mirrors on the baseline's path are therefore large (about 4,800 um2 of gate in the core), so the bias cell gives under 4 % of the output noise power at tt and 6.5 % of the power lies below 100 kHz, against 16.9 % and 21.7 % before (`doc/notes/noise-sources.md`). The datasheet gives the noise budget by block.

The DAC sinks code times 45 nA from `in`, which moves `pre` by 4.5 mV a step, and steers unused units into `pre`. The tester sets `vref` half a step above its target and runs `trim_sar` at 27 C: for each bit from the MSB it sets the bit, waits two clocks, raises `clk_cmp` for one clock and keeps the bit while `cmp` is low. A search takes 2.5 us at 10 MHz and must start at least 10 us after the supply comes up, when the bias filters and the DAC reference have settled and `pre` is within 1 mV of its final value (7.0, 7.5 and 6.7 us from the start of a 2 us ramp at tt, ss_cold and ff_hot, in the power-up bench of that sign-off run, and 5.5, 5.7 and 5.5 us from the release of a `pd` held high since power-up). After a power-down that follows operation `pre` takes longer to settle, and the benches do not time that case. The code is then held on the pins.

## Low-gain range

With `range` high a second feedback branch, Rf2 (32.2 kohm) in parallel with Cf2 (0.645 pF), is switched in beside Rf and Cf by a 20/0.15 um NMOS on the `pre` side, where the impedance is low. The feedback becomes 24.4 kohm and 0.85 pF with the same 20 ns, so full scale at `pre` stays 0.2 V and holds four times the charge (228 fC for a 1 ns pulse at Cd 20 pF). Four further changes keep the loop, the trim and the supply current near the high range's:
- A second compensation capacitor Cc2 (1.6 pF) is switched from `hg` to vss, so the loop crosses over where it does in the high range. A 0.55/8 um NMOS on the sinks' gate drains its plate in the high range, so no charge is left on it by a power-down or an overload (`doc/notes/preamp-cc2-plate-drain.md`).
- A second sink of about 100 uA beside follower A's is switched in at its source, because `pre` must sink four times the current through Cf and Cf2. It also keeps follower A's current swing small against its bias, which holds the low range's INL near the high range's.
- Five of the injector's 28 fingers are switched off at their supply end, which pays for the second sink. The input device then runs on about 0.72 mA instead of 0.84 mA, so V(in), and with it `pre` at the same code, sits 7 to 9 mV lower than in the high range (row range_shift). The shaper's CR blocks that shift, and the shaper's noise leads the low range anyway (`doc/notes/preamp-low-range-current.md`).
- A copy of the DAC reference with 3.1 times its current is switched in, so a DAC step stays 4.5 mV and the code found at 27 C in the high range serves both ranges. The copy is one short device, because long copies left in triode in the high range dumped their channel charge into the bias core's gate at each change of range, and `base` took 11 us to recover (`doc/notes/range-change-bias-kick.md`).

None of this draws current in the high range, and the low range draws 1.467 mA at tt against 1.479 mA in the high range. The shaper is the same in both ranges, so its noise dominates the low range, where the preamplifier's output per electron is a quarter.

Rf over Rf in parallel with Rf2 is 4.1, a little above four, because the high range loses a few percent more of its charge to Cd through the loop's finite gain. The ratio of the two ranges' gains at `out` is then 3.92 to 4.05 over Cd 10 to 30 pF and the three corners (row gain_ratio), and the model reproduces it within 0.20 % at Cd 20 pF.

A change of range is a slow-control setting with a dead time. Rf and the injector's five fingers switch at once, while the DAC's reference node follows its fourfold step over about a microsecond. `pre` then moves by up to about +620 mV (to the high range at code 16, ff_hot), because the loop must also carry the shift of V(in) through Cd, and comes back within about a microsecond. `out` is back within 1 % of full scale of its baseline within 2.6 us after each change (row range_change_settle, at most 10 us), and `pre` within 1 mV after 2.6 to 2.8 us (row range_settle). The datasheet lists the dead time and the excursion at each corner.

## Power-down

With `pd` high every current stops. The bias core's gates are taken to their off rails and its start-up stack is cut, every mirror gate and filter node of `preamp_bias` and the shaper is pulled to its off rail by a small switch, and `cmp` is held low. The switches carry no current while `pd` is low. On release the bias starts as it does on a supply ramp, and a trim search must wait at least 10 us, as after power-up. What the macro still draws in power-down at 105 C is mostly the off-current of the wide low-threshold injector and of the short devices of the DAC and the comparator (`doc/notes/powerdown-leakage.md`).

In power-down nothing holds `in`, so a sensor's dark current charges it above vdd, beyond the rating of the 1.8 V input device. Remove the sensor's bias, or hold `in` below vdd from outside, while `pd` is high.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | analog in | sensor input, current into the pin is positive charge. Not held in power-down, where it must be kept below vdd from outside |
| out | analog out | shaper output around its own baseline (about 0.8 V), drives 2 pF; full scale is about 21 mV for the 1 ns pulse at tt |
| vref | analog in | trim target from the tester, 0.604 to 0.654 V (25 mV either side of `pre` at tt, 27 C, code 16) |
| trim4 to trim0 | digital in | DAC code, 1.8 V CMOS |
| clk_cmp | digital in | comparator clock, rising edge decides; clocked for the trim at 27 C only |
| cmp | digital out | high when `pre` is above `vref` after the last rising edge; held low in power-down |
| range | digital in | 0: high gain (full scale 57 fC for a 1 ns pulse), 1: low gain (four times the charge) |
| pd | digital in | 1 stops every current of the macro; must be driven |
| vdd, vss | supply | 1.7 to 1.95 V |

Full scale moves `pre` by 0.2 V at tt and Cd 20 pF: 57 fC for a 1 ns pulse and 83 fC for a triangle of 2 ns rise and 40 ns fall. The comparator's input pair is a standard-threshold PMOS pair for a 1.06 mV offset sigma. At the slow corner and -40 C it stops deciding above about 0.66 V, so `cmp` is only defined for the trim at 27 C.

## Key parameters

All figures come from the `signoff run` of each configuration in `signoff/` that `.ci/run` made on a clean clone at commit 909af8f on 2026-12-22, with the preamplifier core and the DAC extracted from their layouts and the bias cells, shaper and comparator schematic. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.95 V, 105 C, res and cap low). The trim rows hold 16 mismatch samples at each corner, each searched at 27 C at both ends of the vref range. Every row was met. `doc/datasheet.md` has every row with its minimum, typical and maximum, and `doc/crossings.md` the crossings of these ranges.

| Row | Limit | tt | Worst | Source |
|---|---|---|---|---|
| ENC at Cd 20 pF, code 16, from 1 Hz | at most 4000 e (2500 e stretch) | 1934 e | 2152 e (ff_hot) | extracted core and DAC |
| Preamplifier phase margin, Cd 10 to 30 pF | at least 50 deg | 76.6 deg | 76.3 deg (ss_cold, 30 pF) | extracted core and DAC |
| Preamplifier rise time and overshoot, half scale | at most 25 ns, 10 % | 6.0 ns, 0.04 % | 7.1 ns, 0.04 % (ss_cold) | extracted core and DAC |
| Shaper-peak INL, eight charges, triangular pulses (2 ns rise, 40 ns fall) | at most 1 %FS | 0.053 % | 0.126 % (ff_hot) | extracted core and DAC |
| Trim error at 27 C, comparator offset included | at most 12 mV | 3.3 mV | 3.3 mV (tt, sample 1) | extracted core and DAC |
| Trim drift to -40 and 105 C, code held | at most 150 mV | 27 mV | 34 mV (ss_cold) | extracted core and DAC |
| Idle supply current | at most 1.5 mA | 1.479 mA | tt only | extracted core and DAC |
| Supply rejection at `out`, 1 MHz (stretch) | at least 30 dB | 33.6 dB | 31.7 dB (ss_cold) | extracted core and DAC |
| Peaking time, whole channel trimmed | 45 to 55 ns at tt, 30 to 70 ns | 52.1 ns | 64.1 ns (ss_cold), 43.1 ns (ff_hot) | extracted core and DAC |
| Shaper amplifier phase margin | at least 50 deg | 117.2 deg | 112.4 deg (ss_cold) | extracted core and DAC, schematic shaper |
| Model against transistors, shaper peak | at most 3 % | 0.29 % | 0.29 % (tt) | model fitted from the extracted channel |
| Trim search bench, reset test | no failure, no unknown | 0, 0 | | Icarus and the model |
| Trim search slack at 10 MHz, 5 % derate | at least 0 ns | setup 77.9 ns (slow), hold 0.092 ns (fast) | | routed layout |

The INL rows are taken with triangular pulses. 1 ns pulses of the same charges give a higher INL, which no bench here measures.

The noise budget, the low range and power-down have rows of the project's own, from the same run.

| Row | Limit | tt | Worst | Source |
|---|---|---|---|---|
| ENC against the noise budget of the sources | at most 2000 e at tt, 2250 e | 1934 e | 2152 e (ff_hot) | extracted core and DAC |
| Output noise power below 100 kHz | at most 8 % | 6.4 % | 7.4 % (ss_cold) | extracted core and DAC |
| Low range: phase margin, Cd 10 to 30 pF | at least 50 deg | 75.0 deg | 74.5 deg (ff_hot, 30 pF) | extracted core and DAC |
| Low range: rise time and overshoot, half scale (114 fC) | at most 25 ns, 10 % | 6.3 ns, 0.05 % | 7.4 ns, 0.05 % (ss_cold) | extracted core and DAC |
| Low range: rise time at full scale (228 fC), Cd 10 pF | at most 25 ns | 3.9 ns | 4.6 ns (ss_cold) | extracted core and DAC |
| Low range: shaper peaking time | 30 to 70 ns | 52.6 ns | 64.6 ns (ss_cold), 43.6 ns (ff_hot) | extracted core and DAC |
| Low range: shaper-peak INL, eight charges, triangular pulses (2 ns rise, 40 ns fall) | at most 1 %FS | 0.030 % | 0.145 % (ff_hot) | extracted core and DAC |
| Low range: ENC at Cd 20 pF, from 1 Hz | at most 8000 e | 5590 e | 5775 e (ff_hot) | extracted core and DAC |
| Low range: smallest saturation margin of the signal path | at least 20 mV | 59.3 mV | 43.4 mV (ss_cold) | extracted core and DAC |
| Ratio of the ranges' gains, Cd 10 to 30 pF | 3.8 to 4.2 | 3.98 to 4.04 | 3.92 (ff_hot, 30 pF) | extracted core and DAC |
| Shift of `pre` between the ranges at the same code | at most 12 mV | 7.6 mV | 9.2 mV (ff_hot) | extracted core and DAC |
| `pre` within 1 mV after a change of range | at most 5 us | 2.6 us | 2.8 us (ss_cold) | extracted core and DAC |
| `out` within 1 % of full scale after a change of range | at most 10 us | 2.4 us | 2.6 us (ff_hot) | extracted core and DAC |
| Low range: model against transistors, shaper peak | at most 3 % | 0.34 % | 0.48 % (ff_hot) | model fitted from the extracted channel |
| Gain ratio, model against transistors | at most 1 % | 0.04 % | 0.20 % (ff_hot) | model fitted from the extracted channel |
| Low range: idle supply current | at most 1.5 mA | 1.467 mA | tt only | extracted core and DAC |
| Supply current in power-down | at most 1 uA at tt, 10 uA | 0.006 uA | 1.60 uA (ff_hot) | extracted core and DAC |
| Bias current after the release of `pd`, over its operating point | 0.95 to 1.05 | 1.000 | 1.000 | extracted DAC, rest schematic |
| `out` within 1 % of full scale of its baseline after the release of `pd` | at most 50 us | 34.3 us | 37.0 us (ss_cold) | extracted core and DAC |

The project's own rows hold what the reviews found. The preamplifier's signal path keeps at least 43.7 mV above saturation and the shaper's devices 107.2 mV (ss_cold and ff_hot). The comparator's offset sigma is 1.20 mV over 16 samples (1.06 mV over 100 in `make comparator-offset`), and its decision moves `pre` by at most 0.81 mV. The shaper's lead at `out` stays under 0.73 % of the peak, its share of the output noise under 49 %, and `out` is within 0.028 % of full scale of its baseline 2 us after a tenfold overload. The baseline buffer keeps 79.0 to 80.5 degrees of phase margin. From the start of a 2 us supply ramp, `out` settles within 1 % of full scale of its baseline after 34.5 to 38.8 us, later than before because the reference filter's capacitor grew for its kT/C.

![response at out, extracted against schematic](doc/plots/response.png)

The response at `out` is bipolar and negative first, in both ranges (solid extracted, dashed schematic, from `make datasheet-plots` on commit c723cc6, whose cells are those of the sign-off run above, listed in `doc/plots/datasheet_runs.md`). The datasheet has the noise spectrum, ENC against Cd in both ranges, the INL, `pre` against temperature on the model and the trim transfer. The temperature curve is from `make sweeps` on the cells before the noise cut and was not drawn again.

## Behavioural model

`model/lagless_channel.va` (`make model`, OpenVAF) holds the channel in continuous time: V(in) with its temperature coefficients, the DAC as code times Ilsb, the preamplifier as Rf over its feedback pole with the closed loop's zero and pair and a second-order term, the shaper as gain times a CR, a Sallen-Key pair and the output RC with a second- and third-order term about its baseline, the comparator as a tanh of `pre - vref`, and the idle current, with `range` and `pd` as the macro's pins. The model bench fits every parameter at each corner from AC, operating-point and transient runs of the extracted channel, including the curvature at `out` from the shaper peaks of four triangular charges, and then runs the model beside the transistors with the same half-scale 1 ns pulse (`doc/notes/model-fit.md`). `make sweeps` fits the model at the three corners and runs the long sweeps on it (`doc/model_sweeps.md`, both ranges). Those sweeps were made on the cells before the bias core and the shaper grew for their noise and were not run again: with the code held, `pre` moved at most 21.6 mV from -40 to 105 C, and over the eight charges of the linearity testbench the model read 0.055, 0.086 and 0.176 %FS at tt, ss_cold and ff_hot against 0.047 to 0.062, 0.081 to 0.100 and 0.174 %FS on the transistors (sign-off run at a7854d6). The curvature at `out` carries the channel's large-signal bend, so the model's INL follows the transistors'. The low range has its own loop, Rf, Cf, DAC step and gain at `out` in the card, fitted from the same block runs with `range` high, and its shaper peak and the ratio of the two ranges' gains are compared with the transistors' too (0.34 % and 0.04 % at tt in the run above). The specification's INL row is still taken on transistors.

## Layout

Two cells are drawn, each by one klayout.db script under `layout/`, which `make layout` turns into GDS under `build/gds/` (no GDS is committed). Each is signed off as a configuration of kind analog of its own (`signoff/preamp.toml`, `signoff/trimdac.toml`, both SIGNOFF PASS in the run above): zero errors in Magic's and KLayout's DRC decks, an LVS match in netgen, capacitance extraction, and one row on that cell alone at the three corners. The channel's benches simulate both extracted netlists.

| Cell | Area | Extracted wiring | Row on the cell alone |
|---|---|---|---|
| preamp (core) | 8644 um2 | 854 fF | loop phase margin at Cd 30 pF, 77.8 to 78.4 deg; in the low range at Cd 10 pF, 83.0 to 84.0 deg |
| trimdac | 13291 um2 | 1015 fF | step 44.6 to 45.3 nA, DNL at most 0.010 LSB (0.135 LSB over 16 mismatch samples) |

The preamplifier core has the input device as one row of 30 fingers with a grounded dummy at each end inside a guard ring, the followers side by side, Rf as four res_high_po segments in series, and Cf and Cc as MIM capacitors. The low range adds Cc2 with its switch and plate drain in a column on the left, the second sink beside the followers' sinks, five injector fingers with their switch at the end of the injector's row and their resistor below the injector's own, Rf2 as four more segments and Cf2 as three MIM units above Rf (`doc/notes/preamp-low-range-layout.md`). The picture below is drawn from the GDS that `make layout` builds from this revision's script.

![preamplifier core](doc/plots/preamp_layout.png)

The DAC's 31 unit sinks and 16 reference units sit in a 7 x 7 common-centroid array inside a ring of dummies, each bit mirrored about both centre lines, with grounded shields between the drain tracks so that the code adds no capacitance across Cf. The switches and their drivers sit beside the array.

![trim DAC](doc/plots/trimdac_layout.png)

The trim search is not part of the macro. It goes through the kit's stock OpenROAD flow on sky130hd at 10 MHz (`make flow`, `flow/run.sh`) and routes on a 60 x 60 um die in 1002 um2 of cells, 119 with the taps (`doc/notes/sar-flow.md`).

![routed trim search](doc/plots/trim_sar_routed.png)

The pictures are made by `make plots` (`layout/render.py`) from the built GDS and the flow's final GDS.

## Getting started

The main job runs the whole channel at typical: power-up, trim search at 27 C with the logic in Icarus, then 1 ns and triangular pulses with the code held.

```
make sim
```

The tests run the pytest suite of the measurement code and then `signoff run` on every configuration in `signoff/`. CI runs the same through `.ci/run`.

```
make test
```

The project needs ngspice 45 with d_cosim, OpenVAF, Icarus Verilog, Magic, netgen and KLayout with its Python module, OpenROAD, Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. The datasheet plots also need matplotlib (`pip install .[plot]`), which CI does not install. `signoff` judges every row against the locked limits in `signoff/lagless.limits.toml`, and runs DRC, LVS and extraction on the drawn cells. Its last line is the verdict, and only SIGNOFF PASS is signed off. A run that fails only on items listed in `signoff/pending` ends SIGNOFF OPEN. `make test` prints that list, which is empty in this revision.

The tester's trim procedure runs on the channel model at 27 C and prints the code, `pre` and its error for a target (`TARGET=0.629` by default, in volts). With `TRANSISTORS=1` it runs through signoff on the extracted channel at `CORNER` (tt by default). A search that ends on code 0 or 31 is reported as out of range (`doc/notes/trim-procedure.md`).

```
make trim TARGET=0.604
```

Longer runs are make targets outside CI:
- `make comparator-offset` runs the comparator over 100 mismatch samples (`doc/notes/comparator-offset.md`).
- `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges and writes `doc/crossings.md`.
- `make sweeps` fits the model at the three corners and sweeps it over temperature and 64 charges (`doc/model_sweeps.md`). It also leaves the curves for the datasheet's temperature plot.
- `make plots` runs the flow and redraws the layout pictures.
- `make datasheet-plots` runs the noise, linearity and trim transfer benches at the three corners and redraws the datasheet's plots with `doc/plots/datasheet.py`, which lists its commands and the figures it read in `doc/plots/datasheet_runs.md`.
- `doc/datasheet_rows.py` writes the datasheet's tables of rows and fitted parameters from the reports of a `signoff run`.

## Repository

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, preamp (the drawn core), preamp_bias, trimdac, shaper, comparator, and the top cell channel with estimated wire loads of the schematic cells |
| layout/ | klayout.db scripts of the preamplifier core and the DAC, and the picture script |
| rtl/trim_sar.sv | the trim search |
| flow/ | the trim search's flow script, its OpenROAD-flow-scripts configuration, SDC and timing script |
| model/ | the channel's Verilog-A model for OpenVAF |
| benches/ | ngspice testbenches, the sensor model, the d_cosim harness, the reset testbench and the command benches |
| lagless/ | ENC integration, INL fit, offset statistics, saturation margins and the shift of `pre` between the ranges, settling times after power-up and after a change of range, the model fit and sweeps, the logic bench's checks, the trim procedure, the flow's report reader and the readers of the datasheet plots' data, with their tests in tests/ |
| signoff/ | sign-off configurations (the channel, the preamplifier core, the DAC), locked limits and the list of open items |
| crossings/ | the crossing corners and their runner |
| doc/ | datasheet, design review, crossings, model sweeps, notes on design failures, and the plots with their script |

## Departures and limits

- The specification asks for a single-stage OTA around the Sallen-Key. At the network's impedance a single stage would need about 17 mS to hold `out` against the edge current through the Sallen-Key's feedback capacitor, which does not fit in 1.5 mA, so the amplifier has two stages (`doc/design_review.rst`, C1).
- The baseline buffer's follower and its replica (`xmbf`, `xmbr`) have their bodies tied to their sources, so the drawn shaper must put them in isolated p-wells over deep n-well. With the body effect the reference stack left its current source under 0.1 V at ss_cold.
- The baseline buffer takes its current from the beta multiplier, so it runs at about 30 uA at ss_cold rather than the 40 uA the plan asked for. It held regulation through the tenfold overload there (`doc/notes/shaper-baseline-buffer.md`).
- Cc2 is about 2.3 times the gain node's extracted capacitance rather than three times, because 28 um a side matched the two ranges' crossover on the extracted core (`doc/notes/preamp-cc2-size.md`).
- The shaper's peaking time in the low range spans about 41 to 69 ns over the crossings of the passives (`make crossings` of 2026-12-22). At ff, 1.95 V, 105 C with res and cap high it is 69.1 ns against 70 ns, and the CR's time constant at ff_hot bounds any shorter network (`doc/notes/shaper-peaking-crossing.md`).
- The comparator is clocked only for the trim at 27 C. At ss, -40 C it stops deciding above about 0.66 V.
- The model's power-down current is left at 0 and its change of range is instant. The model's comparator offset is set to 0, and its closed-loop pair and its curvature at `out` are fitted at Cd 20 pF and code 16 only. At tt about half of the curvature already shows at `pre` in the transistors' transient, but the model lumps it all at `out`, so the model's `pre` is linear apart from its small DC term.
- The trim search's hold slack at the fast corner is 0.092 ns, met with little to spare.
