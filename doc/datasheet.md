# lagless-preamp

lagless-preamp is one channel of a current-sensitive preamplifier and CR-RC^2 shaper for photodiodes and scintillator pads of 10 to 30 pF, as a hard macro on SKY130. A positive charge at `in` moves the preamplifier's output `pre` down by Rf (100 kohm, or 24.4 kohm in the low-gain range) times the current, and the shaper turns it into a bipolar pulse at `out` that peaks about 53 ns after a short charge. A 5-bit current DAC at the input shifts `pre` by about 4.5 mV a code, and a comparator of `pre` against the tester's `vref` lets the successive-approximation search `trim_sar`, which sits outside the macro, set the code at 27 C.

- PDK: sky130A, 1.8 V devices (nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt, res_high_po, cap_mim_m3_1)
- Supply: 1.7 to 1.95 V, junction temperature -40 to 105 C
- Drawn and extracted: the preamplifier core and the trim DAC (areas in the README's layout table). The bias cells, the shaper and the comparator are schematic.
- Views: SPICE subcircuits under `cells/`, klayout.db layout scripts under `layout/`, the Verilog-A model `model/lagless_channel.va`, the trim search `rtl/trim_sar.sv`

## Block diagram

```
              Cf 0.2 pF (mim)
          +------||-------+
          +----/\/\/\-----+ Rf 100 kohm (res_high_po)
          |               |
 in o-----+--[input device, cascodes, cascode load]--hg--[follower A]--+-- pre --> comparator + <-- vref
 (Cd)     |                                           [follower B]-- preb --> CR + Sallen-Key + RC --> out
          +-- trimdac (sinks code x 45 nA) <-- trim[4:0]                       clk_cmp --> comparator --> cmp
 bias (beta multiplier, start-up) --> preamp_bias, shaper, DAC reference
```

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| in | analog in | about 0.54 to 0.57 V at 27 C, set by the macro, not held in power-down | sensor input, current into the pin is positive charge. Keep it below vdd while `pd` is high (see Power-down) |
| out | analog out | baseline 0.79 to 0.83 V, full scale about 21 mV (1 ns pulse, tt) | shaper output, drives 2 pF |
| vref | analog in | 0.604 to 0.654 V | trim target from the tester, set half a step above the target |
| trim4 to trim0 | digital in | 0 or vdd | DAC code, trim4 is the MSB |
| clk_cmp | digital in | 0 or vdd | comparator clock, the rising edge decides; clocked only for the trim at 27 C |
| cmp | digital out | 0 or vdd | high when `pre` is above `vref` after the last rising edge; low in power-down |
| range | digital in | 0 or vdd | gain range: low selects the high gain (Rf 100 kohm), high the low gain (Rf 24.4 kohm, four times the charge) |
| pd | digital in | 0 or vdd | power-down when high; must be driven |
| vdd | supply | 1.7 to 1.95 V | |
| vss | ground | 0 V | |

## Default conditions

| Condition | Typical | Range |
|---|---|---|
| Supply vdd | 1.8 V | 1.7 to 1.95 V |
| Process | tt | ss (slow, res and cap high) to ff (fast, res and cap low) |
| Temperature | 27 C | -40 to 105 C |
| Sensor capacitance Cd | 20 pF | 10 to 30 pF |
| DAC code | 16 | 0 to 31 |
| Load on out | 2 pF | |
| Trim search clock | 10 MHz | |

The sign-off corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, res and cap high) and ff_hot (ff, 1.95 V, 105 C, res and cap low). Full scale is the charge that moves `pre` by 0.2 V at tt and Cd 20 pF: 57 fC for a 1 ns pulse and 83 fC for a triangle of 2 ns rise and 40 ns fall.

## Electrical characteristics

Each row holds at every listed corner. A row with a range in the Typ column has several values at tt (Cd 10 to 30 pF, supply ramps, both ends of the vref range or mismatch samples). The trim rows hold 16 mismatch samples at each corner, searched at 27 C at both ends of the vref range. The noise figures are estimates from `.noise`, since ngspice has no periodic noise analysis.

<!-- rows: written by doc/datasheet_rows.py -->
| Parameter | Min | Typ (tt) | Max | Unit | Limit | Corners | Source |
|---|---|---|---|---|---|---|---|
| ENC at Cd 20 pF, 50 ns peaking, DAC mid-code, from .noise | 1762 | 1934 | 2152 | e | at most 4000 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Stretch: ENC at the typical corner | 1934 | 1934 | 1934 | e | at most 2500 (stretch) | tt | extracted core and DAC, rest schematic |
| Preamplifier loop phase margin, Cd 10 to 30 pF | 76.27 | 76.58 to 81.43 | 82.15 | deg | at least 50 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Bias current after a supply ramp from zero, over its operating-point value | 1 | 1 | 1 |  | 0.95 to 1.05 | tt, ss_cold, ff_hot | extracted trimdac, rest schematic |
| Shaper amplifier loop phase margin | 112.4 | 117.2 | 125 | deg | at least 50 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | 5.304 | 6.029 | 7.106 | ns | at most 25 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | 0.03576 | 0.0372 | 0.03856 | % | at most 10 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Shaper-peak INL over eight charges, full scale moving the preamplifier output 0.2 V, triangular pulses, 2 ns rise, 40 ns fall | 0.03684 | 0.03684 to 0.05304 | 0.1259 | %FS | at most 1 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Preamplifier output after trim at 27 C, from target, comparator offset included | 0.0362 | 0.1204 to 3.296 | 3.296 | mV | at most 12 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Preamplifier output at -40 and 105 C with the 27 C code held, from its 27 C value | 7.196 | 12.22 to 26.94 | 33.96 | mV | at most 150 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Idle supply current | 1.479 | 1.479 | 1.479 | mA | at most 1.5 | tt | extracted core and DAC, rest schematic |
| Stretch: supply rejection at 1 MHz at out, the channel output | 31.71 | 33.55 | 33.67 | dB | at least 30 (stretch) | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Whole channel from power-up, trimmed: shaper peaking time at typical | 52.1 | 52.1 | 52.1 | ns | 45 to 55 | tt | extracted core and DAC, rest schematic |
| Whole channel from power-up, trimmed: shaper peaking time | 43.1 | 52.1 | 64.1 | ns | 30 to 70 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Verilog-A model against the transistors, shaper peak | 0.2394 | 0.2914 | 0.2914 | % | at most 3 | tt, ss_cold, ff_hot | model fitted from the extracted channel |
| Trim search self-checking bench and reset test, failed checks | 0 | 0 | 0 |  | at most 0 | tt | Icarus and the model |
| Trim search outputs unknown after reset in Icarus | 0 | 0 | 0 |  | at most 0 | tt | Icarus and the model |
| Trim search worst setup slack, slow corner | 77.91 | 77.91 | 77.91 | ns | at least 0 | tt | routed layout |
| Trim search worst hold slack, fast corner | 0.092 | 0.092 | 0.092 | ns | at least 0 | tt | routed layout |
| Trim search detailed-route violations | 0 | 0 | 0 |  | at most 0 | tt | routed layout |
| Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | 43.72 | 59.55 | 78.32 | mV | at least 20 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | 107.2 | 248.8 | 248.8 | mV | at least 50 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Time from the start of a 2 us supply ramp until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | 34.49 | 35.99 | 38.75 | us | at most 50 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Comparator input offset sigma, from ramps both ways over clocked decisions (sigma of 16 samples) |  | 1.2031 |  | mV | at most 1.5 | tt | schematic |
| Largest excursion of pre over one comparator decision, channel at code 16 | 0.3391 | 0.5931 | 0.8119 | mV | at most 1 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | 0.4667 | 0.5933 | 0.7256 | % | at most 5 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Shaper's own share of the output noise power at Cd 20 pF and mid-code | 36.13 | 42.38 | 48.83 | % | at most 50 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | 0.01892 | 0.02775 | 0.02775 | %FS | at most 1 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Shaper's CR time constant, fitted from the AC run of pre to out: 67 ns at tt, res and MIM spread with a margin for the baseline buffer | 51.07 | 66.01 | 81.07 | ns | 50 to 110 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Phase margin of the buffer that drives the shaper's baseline, loop opened at its shunt device's gm | 79.01 | 79.76 | 80.46 | deg | at least 50 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| ENC at the typical corner against the noise budget of the sources, Cd 20 pF, code 16, from .noise from 1 Hz | 1934 | 1934 | 1934 | e | at most 2000 | tt | extracted core and DAC, rest schematic |
| ENC at Cd 20 pF, code 16, from .noise from 1 Hz, against the noise budget of the sources | 1762 | 1934 | 2152 | e | at most 2250 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Share of the output noise power below 100 kHz, where the CR does not shape it, Cd 20 pF, code 16 | 5.161 | 6.447 | 7.416 | % | at most 8 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Low range: smallest Vds - Vdsat of the preamplifier's signal-path devices, idle and full scale at code 16 and at the codes of both ends of the vref range | 43.44 | 59.33 | 78.09 | mV | at least 20 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Move of pre between the ranges at the same code: code 16 and the codes of both ends of the vref range, at 27 C and the corner's temperature | 7.471 | 7.604 | 9.166 | mV | at most 12 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Time for pre to come within 1 mV of its final value after range changes either way, also after a power-down cycle and a tenfold overload | 2.585 | 2.599 | 2.822 | us | at most 5 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Time for out to come within 1 % of full scale (0.2 mV) of its final baseline after range changes either way, at code 16 and at the code an offset-free search finds at 27 C at the top of the vref range | 2.408 | 2.414 | 2.572 | us | at most 10 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| High-range shaper peak per charge over the low range's, half-scale 1 ns pulses, Cd 10 to 30 pF | 3.917 | 3.977 to 4.041 | 4.045 |  | 3.8 to 4.2 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Low range: Verilog-A model against the transistors, shaper peak | 0.3351 | 0.3351 | 0.4823 | % | at most 3 | tt, ss_cold, ff_hot | model fitted from the extracted channel |
| Ratio of the ranges' gains (high-range peak per charge over the low range's, half-scale 1 ns pulses, Cd 20 pF), Verilog-A model against the transistors | 0.04382 | 0.04382 | 0.2002 | % | at most 1 | tt, ss_cold, ff_hot | model fitted from the extracted channel |
| Supply current in power-down at the typical corner, 500 us after pd rises, from a transient | 0.005988 | 0.005988 | 0.005988 | uA | at most 1 | tt | extracted core and DAC, rest schematic |
| Supply current in power-down, 500 us after pd rises, from a transient | 0.002739 | 0.005988 | 1.601 | uA | at most 10 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| cmp in power-down, after a decision had set it high | 3.275e-06 | 0.0001555 | 0.105 | mV | at most 100 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Bias current 20 us after pd is released, over its operating-point value | 1 | 1 | 1 |  | 0.95 to 1.05 | tt, ss_cold, ff_hot | extracted trimdac, rest schematic |
| Time from the release of pd until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | 32.63 | 34.32 | 37 | us | at most 50 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Core loop phase margin at Cd 30 pF, the lowest over the sensor range | 77.81 | 77.93 | 78.39 | deg | at least 50 | tt, ss_cold, ff_hot | preamp alone, extracted |
| Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | 0.007064 | 0.008399 | 0.01046 | LSB | at most 0.5 | tt, ss_cold, ff_hot | trimdac alone, extracted |
| Worst differential nonlinearity with unit mismatch, 16 samples | 0.03268 | 0.03268 to 0.1357 | 0.1357 | LSB | at most 0.5 | tt | trimdac alone, extracted |
| DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | 44.6 | 44.94 | 45.26 | nA | 40 to 50 | tt, ss_cold, ff_hot | trimdac alone, extracted |

In the low range (`range` high):

| Parameter | Min | Typ (tt) | Max | Unit | Limit | Corners | Source |
|---|---|---|---|---|---|---|---|
| Preamplifier loop phase margin, Cd 10 to 30 pF | 74.46 | 74.97 to 83.11 | 83.46 | deg | at least 50 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Preamplifier 10-90% rise, 1 ns pulse at half scale (114 fC), Cd 20 pF | 5.475 | 6.277 | 7.446 | ns | at most 25 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Preamplifier overshoot, 1 ns pulse at half scale (114 fC), Cd 20 pF | 0.04555 | 0.04696 | 0.04851 | % | at most 10 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Preamplifier 10-90% rise, 1 ns pulse at full scale (228 fC), Cd 10 pF, where pre must sink the most current | 3.502 | 3.921 | 4.581 | ns | at most 25 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Shaper peaking time, 1 ns pulse at half scale, Cd 20 pF | 43.6 | 52.6 | 64.6 | ns | 30 to 70 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Shaper-peak INL over eight charges, full scale moving the preamplifier output 0.2 V (332 fC), triangular pulses, 2 ns rise, 40 ns fall | 0.02443 | 0.02443 to 0.02986 | 0.1446 | %FS | at most 1 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| ENC at Cd 20 pF, DAC mid-code, from .noise from 1 Hz | 5390 | 5590 | 5775 | e | at most 8000 | tt, ss_cold, ff_hot | extracted core and DAC, rest schematic |
| Low range: idle supply current | 1.467 | 1.467 | 1.467 | mA | at most 1.5 | tt | extracted core and DAC, rest schematic |
| Core loop phase margin in the low range at Cd 10 pF, where Cf2 moves the crossover most | 83.03 | 83.71 | 84.04 | deg | at least 50 | tt, ss_cold, ff_hot | preamp alone, extracted |

Every value above comes from the `signoff run` of each configuration in signoff/ that `.ci/run` made on a clean clone at commit 909af8f on 2026-12-22 (the preamplifier core and the DAC extracted, the rest schematic).
<!-- end of rows -->

## Typical curves

The curves come from one `make datasheet-plots` run, whose commands, commit, date and figures are listed in `plots/datasheet_runs.md`. Solid lines are on the extracted core and DAC, dashed lines on the schematic. Every curve is at Cd 20 pF and code 16 unless it sweeps Cd or the code, and the noise is taken from 1 Hz.

The response at `out` is bipolar and negative first. The 1 ns pulses are scaled to half scale of each range and the triangle is at the high range's full scale.

![response at out](plots/response.png)

The output noise density at `out`, at code 16:

![output noise density](plots/noise_spectrum.png)

ENC against Cd on the extracted core and DAC, in both ranges. The rows hold at 20 pF, and the curves show how the series noise grows with the sensor's capacitance. In the low range the shaper's noise leads, so the curve is flatter.

![ENC against Cd](plots/enc_cd.png)

Each shaper peak's distance from the least-squares line over the eight triangular charges (2 ns rise, 40 ns fall) of the linearity bench, at both ends of the vref range. 1 ns pulses of the same charges give a higher INL, which no bench here measures.

![shaper-peak INL](plots/inl.png)

`pre` against temperature with the code held, on the model with the card fitted at each corner (`make sweeps`, `model_sweeps.md`, on the cells before the noise cut; not drawn again). The dotted lines are the specification's 150 mV either side of the 27 C value.

![pre against temperature](plots/pre_temperature.png)

`pre` against the held code at 27 C. The shaded band is the vref range.

![trim transfer](plots/trim_transfer.png)

## Noise budget

The ENC is taken from `.noise` of the whole channel at `out` from 1 Hz, at Cd 20 pF and code 16, over the peak per electron of the same channel's 1 ns response (`lagless.enc`). The noise bench also sums every generator of each block in power and prints its share of the output noise power, and the share of the power that lies below 100 kHz, where the CR does not shape it and whatever moves `base` reaches `out` with unit gain. The bias core's devices are large for their 1/f noise, which becomes a relative noise of every current the core sets (`notes/noise-sources.md`).

<!-- noise budget: written by doc/datasheet_rows.py -->
| Block | tt | ss_cold | ff_hot |
|---|---|---|---|
| preamplifier core | 35.5 % | 29.8 % | 41.4 % |
| preamplifier bias (preamp_bias) | 2.4 % | 3.1 % | 1.9 % |
| bias core and outputs | 3.7 % | 3.9 % | 3.1 % |
| trim DAC | 11.8 % | 11.1 % | 12.0 % |
| shaper (amplifier, network, baseline) | 42.4 % | 48.8 % | 36.1 % |
| comparator | under 0.1 % | under 0.1 % | under 0.1 % |
| sensor series resistance (20 ohm) | 4.2 % | 3.2 % | 5.3 % |
| power below 100 kHz | 6.4 % | 7.4 % | 5.2 % |
| ENC | 1934 e | 1762 e | 2152 e |

Noise bench in the `signoff run` of each configuration in signoff/ that `.ci/run` made on a clean clone at commit 909af8f on 2026-12-22 (the preamplifier core and the DAC extracted, the rest schematic).
<!-- end of noise budget -->

The preamplifier core (its input device, injector and load) and the shaper's amplifier and network lead the budget. The DAC's share is its units' own current noise into `in`.

## Gain ranges

The high range's feedback is Rf (100 kohm) with Cf (0.2 pF), and the low range adds Rf2 (32.2 kohm) with Cf2 (0.645 pF), both with Rf Cf near 20 ns. Rf over Rf in parallel with Rf2 is 4.1 rather than 4, because the high range loses a few percent more of its charge to Cd through the loop's finite gain, and that loss grows with Cd and is largest at ff_hot. A second sink beside follower A's is switched in with the low range, and five of the injector's 28 fingers are switched off to pay for it, so the low range draws no more supply current than the high range (rows supply_current and low_supply_current). The ratio of the gains at `out` (the high range's shaper peak per charge over the low range's, half-scale 1 ns pulses) is:

<!-- ranges: written by doc/datasheet_rows.py -->
| Cd | tt | ss_cold | ff_hot |
|---|---|---|---|
| 10pF | 4.041 | 4.045 | 4.007 |
| 20pF | 4.007 | 4.012 | 3.960 |
| 30pF | 3.977 | 3.984 | 3.917 |

| Corner | Code | To the low range: out settled (us), pre's excursion (mV) | To the high range: out settled (us), pre's excursion (mV) |
|---|---|---|---|
| tt | 16 | 1.18, -200 | 2.27, +405 |
| tt | 21 | 1.24, -218 | 2.41, +391 |
| ss_cold | 16 | 1.28, -150 | 2.33, +239 |
| ss_cold | 18 | 1.31, -155 | 2.41, +234 |
| ff_hot | 16 | 1.06, -260 | 2.39, +618 |
| ff_hot | 24 | 1.17, -303 | 2.57, +593 |

Gain-ratio and range-change benches in the `signoff run` of each configuration in signoff/ that `.ci/run` made on a clean clone at commit 909af8f on 2026-12-22 (the preamplifier core and the DAC extracted, the rest schematic).
<!-- end of ranges -->

A change of range is a slow-control setting and has a dead time. Rf switches at once, while the DAC's reference node follows the fourfold step of its current over about a microsecond, so `pre` sits near the other range's operating point for that time, about 3 Rf Ilsb code away. The injector's five fingers switch at once too, and the loop carries the shift of V(in) between the ranges through Cd as a charge of about Cd times 8 mV, which adds to the excursion. The second table gives the time until `out` stays within 1 % of full scale (0.2 mV) of its baseline after each change (row range_change_settle, at most 10 us) and `pre`'s largest excursion, at code 16 and at the code that a search finds at 27 C at the top of the vref range. Measurements must wait for that time after a change of range.

## Trim

The DAC sinks code times Ilsb from `in`, so `pre` = V(in) + Rf Ilsb code. Ilsb is n Ut ln K of the bias cell over a res_high_po resistor and a mirror ratio, so the step Rf Ilsb is a ratio of two res_high_po resistors times absolute temperature. It is near 4.5 mV at 27 C at every process corner and follows absolute temperature, while V(in) moves with process. In the low range Rf falls to about a quarter and a copy of the DAC reference with 3.1 times its current is switched in, so the step stays 4.5 mV and the code found at 27 C in the high range serves both ranges. Five of the injector's 28 fingers are off in the low range, so V(in), and `pre` with it, sits 7 to 9 mV lower there at the same code (row range_shift, at most 12 mV).

The tester trims each part once at 27 C:
1. Power up and wait at least 10 us, until the bias filters and the DAC reference have settled and `pre` is within 1 mV of its final value (7.0, 7.5 and 6.7 us from the start of a 2 us supply ramp at tt, ss_cold and ff_hot, and 5.5 to 5.7 us from the release of a `pd` held high since power-up, power-up bench in the sign-off run at 909af8f). After a power-down that follows operation `pre` takes longer, a case that the benches do not time.
2. Set `vref` half a step (2.25 mV) above the target, so that the search ends on the code nearest the target.
3. Raise `start` of `trim_sar`. For each bit from the MSB it sets the bit, waits two clocks, raises `clk_cmp` for one clock and keeps the bit while `cmp` is low. The search takes 25 clocks, 2.5 us at 10 MHz.
4. Read the code when `done` rises, and hold it on the trim pins.

A search that ends on code 0 or 31 is reported as out of range, since the part may need a code beyond the DAC. `make trim` runs this procedure (`lagless.trim`) on the model and prints one line a tester can log:

```
target 0.6290 V  code 16  pre 0.6290 V  error +0.00 mV  ok
```

`make trim TRANSISTORS=1` runs the same procedure on the extracted channel at a corner (`CORNER=tt` by default) through the `trim_procedure` bench.

## Power-up

The bias starts on any supply ramp from 20 ns to 1 ms. The baseline of `out` then settles through the reference filter of the baseline buffer (100 kohm on about 20 pF) and the bias filters of the preamplifier (row baseline_ready, at most 50 us from the start of a 2 us ramp).

## Power-down

With `pd` high every current of the macro stops. The bias core's gates go to their off rails and its start-up stack is cut, every mirror gate and filter node of `preamp_bias` and the shaper is pulled to its off rail by a small switch, and `cmp` is held low. The switches carry no current while `pd` is low. The supply current in power-down is taken from a transient 500 us after `pd` rises, once the last floating gates have drifted to their rails (rows powerdown_current_typical and powerdown_current). Most of what is left at 105 C is the off-current of the wide low-threshold injector and of the DAC's and comparator's short devices (`notes/powerdown-leakage.md`).

In power-down nothing holds `in`, so a sensor's dark current charges it above vdd, beyond the rating of the 1.8 V input device. Remove the sensor's bias, or hold `in` below vdd from outside, while `pd` is high.

On release the bias starts as it does on a supply ramp (row release_startup), and `out` returns to its baseline (row release_baseline). A trim search must wait at least 10 us after the release, as after power-up. The range may be changed at any time, with the dead time given under Gain ranges.

## Layout

The preamplifier core and the DAC are drawn by `layout/preamp.py` and `layout/trimdac.py` with klayout.db, and `make layout` writes their GDS under `build/gds/`. Each is signed off on its own (`signoff/preamp.toml`, `signoff/trimdac.toml`): Magic and KLayout DRC clean, an LVS match in netgen, capacitance extraction, and one row on the cell alone at the three corners. The channel's benches simulate both extracted netlists.

The input device is one row of 30 fingers with a grounded dummy at each end inside a guard ring. Rf is four res_high_po segments in series, and Cf and the compensation capacitor are MIM. The low range adds Cc2 with its switch and plate drain on the left, the second sink beside the followers' sinks, five injector fingers with their switch at the end of the injector's row and their resistor below the injector's own, Rf2 as four more segments and Cf2 as three MIM units above Rf. The pictures are drawn by `layout/render.py` from the GDS that `make layout` builds.

![preamplifier core](plots/preamp_layout.png)

The DAC's 31 unit sinks and 16 reference units sit in a 7 x 7 common-centroid array inside a ring of dummies, with grounded shields between the drain tracks.

![trim DAC](plots/trimdac_layout.png)

## Model

`model/lagless_channel.va` is a continuous-time Verilog-A model for OpenVAF with the macro's ports:
- V(in) is held at vin + vin_tc1 dT + vin_tc2 dT^2, with dT from 27 C.
- The preamplifier's signal is Rf (code Ilsb - I(in)) through the closed loop's zero, the feedback pole Rf Cf and the loop's pair (f_loop, zeta_loop), with a second-order term k2 at `pre`. The low range has its own Rf, Cf, loop pair, zero, k2 and Ilsb (the parameters ending in _low). Both ranges run side by side and `range` selects between them, so a change of range is instant in the model.
- The shaper is gain times a CR (tau_cr), a Sallen-Key pair (f_shaper, q_shaper) and the output RC (tau_out), about its baseline. The filter is the same in both ranges, and the low range has its own gain, gain_low, because follower A's second sink moves `hg` and so the gain that follower B passes on.
- `out` bends about its baseline as y + k2_out y^2 + k3_out y^3, with y the shaper's linear excursion.
- The comparator is vdd/2 (1 + tanh((pre - vref - cmp_offset)/cmp_width)), continuous and not clocked.
- The supply draws the idle current idd, or idd_low in the low range. With `pd` high, `in`, `pre`, `out` and `cmp` go to 0 and the supply draws idd_off, which is left at 0 and not fitted.

The model bench fits every parameter at each corner from AC, operating-point and transient runs of the extracted channel, the low range's from the same AC and operating-point runs with `range` high, then runs the model beside the transistors with the same half-scale 1 ns pulse in each range and compares the shaper peak (rows model_agreement and model_agreement_low) and the ratio of the two ranges' gains (row model_gain_ratio). gain_low is gain scaled by the two ranges' ratios of the transistors' to the model's impulse response at `out`'s peak, each computed from its AC run (`notes/model-fit.md`). k2_out and k3_out come from the shaper peaks of four triangular charges (1/4 to 1 of full scale) at code 16. The comparator's offset is set to 0, not fitted. The closed-loop pair and the curvature are fitted at Cd 20 pF, so the model does not follow a change of Cd.

The model's INL follows the transistors'. Over the eight charges of the linearity bench (every eighth of the 64 in `model_sweeps.md`) it reads 0.090, 0.133 and 0.189 %FS at tt, ss_cold and ff_hot, against 0.084 to 0.094, 0.129 to 0.148 and 0.185 to 0.189 %FS on transistors at the two ends of the vref range. Over all 64 charges the same curve reads 0.129 to 0.273 %FS, because the least-squares line reaches down to 1/64 of full scale. The model's `pre` carries only the small DC term k2, although at tt about half of the curvature already shows at `pre` in the transistors' transient. The specification's INL row is taken on transistors.

<!-- model card: written by doc/datasheet_rows.py -->
| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rf at 27 C (kohm) | 102 | 115.6 | 88.5 |
| Rf temperature coefficient (ppm/K) | 514.8 | 514.9 | 514.6 |
| Cf (pF) | 0.2207 | 0.2473 | 0.1976 |
| closed-loop pair (MHz) | 16.36 | 13.55 | 19.08 |
| closed-loop damping | 0.976 | 0.9844 | 0.9475 |
| closed-loop zero (ns) | 17.96 | 21.89 | 14.65 |
| second-order term of pre (1/V) | -8.927e-06 | -7.625e-05 | 0.0001234 |
| V(in) at 27 C (V) | 0.5571 | 0.5723 | 0.5441 |
| V(in) temperature coefficient (mV/K) | -0.4256 | -0.4399 | -0.4073 |
| DAC step at 27 C (nA) | 44.91 | 39.24 | 53.2 |
| DAC step temperature coefficient (ppm/K) | 2797 | 2870 | 2710 |
| CR time constant (ns) | 66.02 | 81.07 | 51.07 |
| Sallen-Key pair (MHz) | 7.223 | 5.848 | 8.838 |
| Sallen-Key Q | 0.7096 | 0.7111 | 0.7371 |
| output RC (ns) | 11.75 | 14.61 | 9.729 |
| shaper gain | 0.3711 | 0.3687 | 0.3951 |
| shaper gain in the low range | 0.3674 | 0.3644 | 0.3911 |
| baseline of out (V) | 0.786 | 0.7641 | 0.8342 |
| second-order term of out (1/V) | -0.002194 | 0.03645 | -0.2536 |
| third-order term of out (1/V^2) | 2.517 | 5.502 | 1.682 |
| idle supply current (mA) | 1.479 | 1.019 | 2.134 |
| shaper peak, transistors, half scale (mV) | 10.91 | 9.598 | 12.93 |
| shaper peak, model, half scale (mV) | 10.88 | 9.575 | 12.9 |
| model against transistors (%) | 0.2914 | 0.2394 | 0.283 |
| low range: Rf at 27 C (kohm) | 25.29 | 28.72 | 21.94 |
| low range: Cf (pF) | 0.8857 | 0.9954 | 0.7821 |
| low range: closed-loop pair (MHz) | 14.64 | 12.14 | 17.29 |
| low range: closed-loop damping | 1.002 | 1.008 | 0.9666 |
| low range: closed-loop zero (ns) | 21.47 | 25.99 | 17.47 |
| low range: second-order term of pre (1/V) | 0.002795 | 0.006263 | 0.002025 |
| low range: DAC step at 27 C (nA) | 182.6 | 159.7 | 216.1 |
| low range: idle supply current (mA) | 1.467 | 1.016 | 2.107 |
| low range: shaper peak, transistors, half scale (mV) | 10.89 | 9.568 | 13.06 |
| low range: shaper peak, model, half scale (mV) | 10.86 | 9.527 | 13 |
| low range: model against transistors (%) | 0.3351 | 0.4305 | 0.4823 |
| gain ratio of the ranges, transistors | 4.007 | 4.012 | 3.96 |
| gain ratio of the ranges, model | 4.009 | 4.02 | 3.968 |
| gain ratio, model against transistors (%) | 0.04382 | 0.1919 | 0.2002 |

Fitted by the model bench in the `signoff run` of each configuration in signoff/ that `.ci/run` made on a clean clone at commit 909af8f on 2026-12-22 (the preamplifier core and the DAC extracted, the rest schematic).
<!-- end of model card -->

## Trim search logic

`trim_sar` is synthesisable SystemVerilog with an asynchronous active-low reset that sets every output. Its testbench starts it from unknown state in Icarus, resets it, and runs 34 searches against a comparator in the testbench, counting any unknown output on every clock after reset. The `sar_bench` bench then runs it through d_cosim against the model in ngspice over 32 targets across the vref range and one beyond each end, and checks each code against the model's own nearest code, that `done` rises once a search and that the code then holds.

It goes through the kit's stock OpenROAD flow on sky130hd at 10 MHz (`flow/run.sh`, `make flow`), with setup timed at the slow Liberty corner and hold at the fast one, each with a 5 % derate. In the sign-off run at a7854d6 it routed with no violation on a 60 x 60 um die, in 1002 um2 of cells (119 with the taps), with 77.9 ns of setup slack and 0.092 ns of hold slack.

![routed trim search](plots/trim_sar_routed.png)
