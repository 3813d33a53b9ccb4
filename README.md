# lagless-preamp

lagless-preamp is a hard analog macro for SKY130 (1.8 V devices, 1.7 to 1.95 V, -40 to 105 C). It holds one channel of a current-sensitive preamplifier and CR-RC^2 shaper for photodiodes and scintillator pads of 10 to 30 pF, with a 5-bit trim of the preamplifier's output operating point and a StrongARM comparator for the trim search. The channel reaches 2012 electrons rms at 20 pF with a 52.6 ns peaking time (extracted preamplifier core and DAC, tt).

The preamplifier follows the GaAs current-sensitive preamplifier of Camin, Fedyakin and Pessina ("Monolithic current-sensitive preamplifier for the Accordion LAr calorimeter", sections 2 and 3): a wide input device with a dual cascode drives a high-impedance gain node, and a source follower closes the loop through a feedback resistor with its capacitor, so a large pulse never saturates an integrator.

## Block diagram

```
              Cf 0.2 pF (mim)
          +------||-------+
          +----/\/\/\-----+ Rf 100 kohm (res_high_po)
          |               |
 in o-----+--[xm1 + 2 cascodes, injector, cascode load]--hg--[follower A]--+-- pre --> comparator + <-- vref
 (Cd)     |                                                [follower B]-- preb --> CR + Sallen-Key --> out
          +-- trimdac (sinks code x 45 nA) <-- trim[4:0]                          comparator clk <-- clk_cmp, --> cmp
 bias (beta multiplier, start-up) --> preamp_bias (mirrors, cascode gates, filters) --> preamplifier core
                                  --> 10 uA to the shaper, 0.72 uA to the DAC reference
 trim_sar (SystemVerilog, outside the macro): cmp in, trim[4:0] and clk_cmp out
```

## How it works

A positive charge arriving as current into `in` moves `pre` down by Rf times the current, and the feedback pole Rf Cf = 20 ns turns a short pulse into a 20 ns exponential. Most of the 0.8 mA of the input device is injected at its drain by a degenerated PMOS source, so the cascodes and the load carry 0.2 mA and the gain node keeps a high impedance under 1.7 V. The loop crosses over at about 20 to 55 MHz with 75.8 to 82.4 degrees of phase margin over Cd 10 to 30 pF and the corners.

The load is a low-voltage PMOS cascode, not the bootstrapped current source of the GaAs design. That source needs a follower whose output sits above the gain node, which depletion devices allow and enhancement devices under 1.7 V do not. The cascode holds the load's own Vds constant in the same way and gives 74 dB of DC loop gain.

The preamplifier is split in two cells. The core (`preamp`) holds every device on the signal path and is drawn. Its bias (`preamp_bias`) holds the mirrors, the cascode-gate resistors and the large MOS filter capacitors that keep the reference noise below the shaper's band, and stays schematic.

Follower B drives the shaper, whose CR and two-pole Sallen-Key form one network around a two-stage Miller amplifier, so the CR is not loaded. The specification asks for a single-stage OTA there. At the network's impedance a single stage would need about 17 mS to hold `out` against the current that the preamplifier's edge drives through the Sallen-Key's feedback capacitor, which does not fit in the channel's 1.5 mA, so the second stage was added and reviewed (`doc/design_review.rst`). An RC low-pass behind the loop (1 kohm, 4 pF) takes the amplifier's own edge and its noise above the band off `out`. The 1 ns response peaks 52.6 ns after the pulse at tt. The response at `out` is bipolar, because the CR blocks the area of the current pulse.

The DAC sinks code times 45 nA from `in`, which moves `pre` by 4.5 mV a step, and steers unused units into `pre`. The tester sets `vref` half a step above its target and runs `trim_sar` at 27 C: for each bit from the MSB it sets the bit, waits two clocks, raises `clk_cmp` for one clock and keeps the bit while `cmp` is low. A search takes 2.5 us at 10 MHz and must start at least 10 us after the supply and bias are up, when the bias filters and the DAC reference have settled. The code is then held on the pins.

## Pins

| Pin | Direction | Description |
|---|---|---|
| in | analog in | sensor input, current into the pin is positive charge |
| out | analog out | shaper output around its own baseline (about 0.8 V), drives 2 pF; full scale is about 21 mV for the 1 ns pulse at tt |
| vref | analog in | trim target from the tester, 0.604 to 0.654 V (25 mV either side of `pre` at tt, 27 C, code 16) |
| trim4 to trim0 | digital in | DAC code, 1.8 V CMOS |
| clk_cmp | digital in | comparator clock, rising edge decides; clocked for the trim at 27 C only |
| cmp | digital out | high when `pre` is above `vref` after the last rising edge |
| vdd, vss | supply | 1.7 to 1.95 V |

Full scale moves `pre` by 0.2 V at tt and Cd 20 pF: 57 fC for a 1 ns pulse and 83 fC for a triangle of 2 ns rise and 40 ns fall. The comparator's input pair is a standard-threshold PMOS pair for a 1.06 mV offset sigma. At the slow corner and -40 C it stops deciding above about 0.66 V, so `cmp` is only defined for the trim at 27 C.

## Results

All figures come from one `signoff run signoff/lagless.toml` on 2026-12-21, with the preamplifier core and the DAC extracted from their layouts and the bias cells, shaper and comparator schematic, over the corners tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.95 V, 105 C, res and cap low). The trim rows hold 16 mismatch samples at each corner, each searched at both ends of the vref range. CI writes the same table to `build/signoff/lagless/spec/table.md`. `doc/crossings.md` holds the crossings of these ranges.

| Row | Limit | tt | Worst corner | Source |
|---|---|---|---|---|
| ENC at Cd 20 pF, 50 ns, code 16 | at most 4000 e | 2012 e | 2210 e (ff_hot) | extracted core and DAC |
| ENC, stretch | at most 2500 e | 2012 e | tt only | extracted core and DAC |
| Preamplifier phase margin, Cd 10 to 30 pF | at least 50 deg | 76.4 deg | 75.8 deg (ss_cold, 30 pF) | extracted core and DAC |
| Bias start-up, 20 ns to 1 ms ramps | 0.95 to 1.05 | 1.000 | 1.000 | schematic (bias), extracted DAC as load |
| Shaper amplifier phase margin | at least 50 deg | 114.1 deg | 107.7 deg (ss_cold) | schematic shaper in the extracted channel |
| Preamplifier rise time, half scale | at most 25 ns | 5.8 ns | 6.9 ns (ss_cold) | extracted core and DAC |
| Preamplifier overshoot | at most 10 % | 0.03 % | 0.04 % (ss_cold) | extracted core and DAC |
| Shaper-peak INL, eight charges, both vref ends | at most 1 %FS | 0.09 % | 0.18 % (ff_hot) | extracted core and DAC |
| Trim error at 27 C, comparator offset included | at most 12 mV | 4.0 mV | 4.1 mV (ss_cold, sample 14) | extracted core and DAC |
| Trim drift to -40 and 105 C, code held | at most 150 mV | 28 mV | 35 mV (ss_cold) | extracted core and DAC |
| Idle supply current | at most 1.5 mA | 1.45 mA | tt only | extracted core and DAC |
| Supply rejection at `out`, 1 MHz, stretch | at least 30 dB | 39.0 dB | 35.4 dB (ss_cold) | extracted core and DAC |
| Peaking time, whole channel trimmed, typical | 45 to 55 ns | 52.6 ns | tt only | extracted core and DAC |
| Peaking time, whole channel trimmed | 30 to 70 ns | 52.6 ns | 64.6 ns (ss_cold), 43.6 ns (ff_hot) | extracted core and DAC |
| Preamplifier saturation margin, code 16 and both vref ends (project row) | at least 20 mV | 59.6 mV | 43.0 mV (ss_cold) | extracted core |
| Comparator offset sigma, 16 samples (project row) | at most 1.5 mV | 1.20 mV | tt only | schematic |
| Comparator kickback into `pre` (project row) | at most 1 mV | 0.60 mV | 0.83 mV (ff_hot) | schematic comparator, extracted core |
| Shaper lead at `out` before the peak (project row) | at most 5 % | 0.50 % | 0.66 % (ss_cold) | schematic shaper |
| Shaper's share of the output noise (project row) | at most 50 % | 42.5 % | 48.9 % (ss_cold) | schematic shaper |
| `out` 2 us after a tenfold overload (project row) | at most 1 %FS | 0.49 % | 0.74 % (ss_cold) | schematic shaper |
| Shaper CR time constant, fitted (project row) | 50 to 110 ns | 77.4 ns | 96.3 ns (ss_cold), 59.2 ns (ff_hot) | schematic shaper |
| Model against transistors, shaper peak at half scale | at most 3 % | 1.45 % | 1.63 % (ff_hot) | model fitted from the extracted core and DAC |
| Trim search logic bench and reset test | | not built | | |
| Trim search setup slack, 5 % derate | at least 0 ns | 77.91 ns | slow Liberty corner | routed layout |
| Trim search hold slack, 5 % derate | at least 0 ns | 0.092 ns | fast Liberty corner | routed layout |
| Trim search detailed-route violations | at most 0 | 0 | | routed layout |

The three rows of the routed trim search come from `signoff sim signoff/lagless.toml sar_flow` on its own. That bench does not depend on the analog corner, and its script times the slow and fast Liberty corners itself.

The offset sigma over 100 samples, outside CI (`make comparator-offset`), is 1.06 mV with a worst of 3.25 mV. The two model rows come from `signoff sim signoff/lagless.toml model` at each corner on 2026-12-21, not from the whole run.

## Behavioural model

`model/lagless_channel.va` (`make model`, OpenVAF) holds the channel in continuous time: V(in) as a source with its temperature coefficients, the DAC as code times Ilsb, the preamplifier as Rf over its feedback pole, with the closed loop's zero and pair and a second-order term k2, the shaper as gain times a CR, a Sallen-Key pair and the output RC about its baseline, the comparator as a tanh of `pre - vref` and the idle current as a constant. The model bench fits every parameter from AC, operating-point and transient runs of the extracted channel at its corner, and then runs the model beside the transistors (`doc/notes/model-fit.md`, `doc/notes/model-agreement.md`). The comparator's offset is set to 0.

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rf at 27 C (kohm) | 102.0 | 115.6 | 88.5 |
| Cf (pF) | 0.216 | 0.243 | 0.193 |
| Closed-loop pair (MHz), damping | 17.1, 0.99 | 14.0, 0.99 | 20.1, 0.96 |
| Closed-loop zero (ns) | 17.7 | 21.7 | 14.4 |
| CR (ns) | 77.4 | 96.3 | 59.2 |
| Sallen-Key pair (MHz), Q | 6.73, 0.77 | 5.45, 0.77 | 8.28, 0.79 |
| Output RC (ns) | 9.5 | 11.6 | 8.0 |
| Shaper gain | 0.315 | 0.312 | 0.339 |
| Baseline of `out` (V) | 0.797 | 0.787 | 0.830 |
| V(in) at 27 C (V) | 0.557 | 0.572 | 0.544 |
| Ilsb at 27 C (nA) | 44.9 | 39.4 | 53.2 |
| Idle current (mA) | 1.45 | 0.99 | 2.13 |
| k2 (1/V) | -9e-6 | -8e-5 | 1.3e-4 |

On the model alone, with the code nearest 0.629 V held, `pre` moves at most 21.6 mV from -40 to 105 C (ss_cold), and the INL over 64 triangular charges is below 0.001 %FS, since the model's shaper is linear.

The trim search's logic bench and reset test (rows logic_bench and logic_unknowns) have been run on their own with `signoff sim` at tt: no check failed and no output was unknown after reset (`doc/notes/logic-bench.md`).

### Plots

The plots come from one `make datasheet-plots` run, whose commands, date and figures are listed in `doc/plots/datasheet_runs.md`. Solid lines are on the extracted core and DAC and dashed lines on the schematic. Every plot is at Cd 20 pF unless it sweeps Cd. The noise bench holds code 16, and the linearity bench holds the code found for each end of the vref range.

The response at `out` is bipolar and negative first, with the 1 ns pulse scaled to half scale and the triangle at full scale.

![response at out](doc/plots/response.png)

![output noise density](doc/plots/noise_spectrum.png)

![ENC against Cd](doc/plots/enc_cd.png)

The INL points are each shaper peak's distance from the least-squares line over the eight charges, at both ends of the vref range.

![shaper-peak INL](doc/plots/inl.png)

The shaded band is the vref range, which every corner reaches with codes to spare at 27 C.

![pre against the held code](doc/plots/trim_transfer.png)

## Layout

Two cells are drawn, each by one klayout.db script under `layout/`, which `make layout` turns into GDS under `build/gds/` (no GDS is committed). Each is signed off as a configuration of kind analog of its own (`signoff/preamp.toml`, `signoff/trimdac.toml`, both SIGNOFF PASS on 2026-12-20): zero errors in Magic's and KLayout's DRC decks, an LVS match in netgen, capacitance extraction, and one row on that cell alone at the three corners. The channel's benches simulate both extracted netlists.

| Cell | Area | Extracted wiring | Row on the cell alone |
|---|---|---|---|
| preamp (core) | 4980 um2 | 645 fF | loop phase margin at Cd 30 pF, 77.7 to 78.8 deg |
| trimdac | 13291 um2 | 1015 fF | step 44.6 to 45.3 nA, DNL at most 0.010 LSB (0.135 LSB over 16 mismatch samples) |

The preamplifier core has the input device as one row of 30 fingers with a grounded dummy at each end inside a guard ring, the followers side by side, Rf as four res_high_po segments in series, and Cf and Cc as MIM capacitors.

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

The tester's trim procedure runs on the channel model at 27 C and prints the code, `pre` and its error for a target (`TARGET=0.629` by default, in volts). With `TRANSISTORS=1` it runs through signoff on the transistors of `CORNER` (tt by default). A search that ends on code 0 or 31 is reported as out of range (`doc/notes/trim-procedure.md`).

```
make trim TARGET=0.604
```

The tests run the measurement code's pytest suite and then `signoff run` on every configuration in `signoff/`. CI runs the same through `.ci/run`.

```
make test
```

The project needs ngspice 45 with d_cosim, OpenVAF, Icarus Verilog, Magic, netgen and KLayout with its Python module, OpenROAD, Yosys and OpenROAD-flow-scripts under `FLOW_HOME`, the sky130A PDK under `PDK_ROOT`, Python 3 with numpy, scipy and pytest, and the sign-off command `signoff`. The datasheet plots also need matplotlib (`pip install .[plot]`), which CI does not install. `signoff` judges every row against the locked limits in `signoff/lagless.limits.toml`, and runs DRC, LVS and extraction on the drawn cells. Its last line is the verdict, and only SIGNOFF PASS is signed off. The run ends SIGNOFF OPEN while every failing item is listed in `signoff/pending`, which `make test` prints.

Five longer runs are make targets outside CI. `make comparator-offset` runs the comparator over 100 mismatch samples (recorded in `doc/notes/comparator-offset.md`). `make crossings` runs each block's shortest bench at the crossings of the supply, temperature and passive ranges and writes `doc/crossings.md`. `make plots` runs the flow and redraws the layout pictures. `make sweeps` fits the model at the three corners and sweeps it over temperature and 64 charges (`doc/model_sweeps.md`). `make datasheet-plots` runs the noise, linearity and trim transfer benches at the three corners (at most 6 cores, `DATASHEET_CORES` to change) and redraws the datasheet plots with `doc/plots/datasheet.py`, which lists its commands and the figures it read in `doc/plots/datasheet_runs.md`. It also draws `pre` against temperature when the model's sweep has left `build/datasheet/pre_temperature.csv` (columns corner, temp_c, pre_v).

## Repository

| Path | Content |
|---|---|
| cells/ | one SPICE subcircuit a block: bias, preamp (the drawn core), preamp_bias, trimdac, shaper, comparator, and the top cell channel with estimated wire loads of the schematic cells |
| layout/ | klayout.db scripts of the preamplifier core and the DAC, and the picture script |
| rtl/trim_sar.sv | the trim search |
| flow/ | the trim search's flow script, its OpenROAD-flow-scripts configuration, SDC and timing script |
| benches/ | ngspice testbenches, the sensor model, the d_cosim harness and the command benches |
| model/ | the channel's Verilog-A model for OpenVAF |
| lagless/ | ENC integration, INL fit, offset statistics, the saturation-margin search, the model fit and sweeps, the logic bench's checks, the trim procedure, the flow's report reader and the readers of the datasheet plots' data, with their tests in tests/ |
| signoff/ | sign-off configurations (the channel, the preamplifier core, the DAC), locked limits and the list of open items |
| crossings/ | the crossing corners and their runner |
| doc/ | design review, crossings, notes on design failures, the layout pictures, and the datasheet plots with their script |

## Open items

Every part of the specification is built. `signoff/pending` lists what is still open, with its reason, together with these open points:
- After an 18 us power-up run `out` still moves by 2.5 to 4.1 mV over its last 2 us (12 to 22 % of full scale), so the baseline's readiness time after power-up is not established. The pulse benches start from the operating point and do not see it.
- The shaper's own devices are not in the headroom bench yet. Scratch operating points put its tail source only 14 mV above Vdsat at ss_cold.
- At the crossing of slow devices with low resistors (ss, 1.7 V, res and cap low), the crossings runner searches at the crossing's -40 C, where the low end of the vref range ends on code 0, 13.7 mV above target. At 27 C, where the tester trims, the trim procedure ends on code 3, 1.7 mV below it (`doc/notes/trim-range-crossing.md`).

The shaper's baseline filter uses about 500 pF of MOS capacitance (about 56,000 um2), far more area than the rest of the channel, and sits at about 53 kHz instead of the plan's 100 kHz, because the overload recovery at ss_cold needed it (`doc/notes/shaper-baseline-recovery.md`).
