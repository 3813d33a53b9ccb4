# Model fit: the loop's zero, the output RC, the order of the shaper's poles and the curvature at out

## Design

The model bench (`benches/model.py`) fits the card of `model/lagless_channel.va` from four short runs of the extracted channel at each corner, and `lagless/fit.py` holds the fits:

- `model_ac.sp`: AC from the sensor current (Cd 20 pF, code 16) to `pre`, `out`, `in` and the pin current, 10 kHz to 1 GHz.
- `model_op.sp`: operating points at -40, 27 and 105 C (code 0, code 0 with 1 uA into `in`, code 31), a DC sweep of the input current from 0 to 2 uA at code 16, and a 2 us transient for the idle current and the baseline of `out`.
- `model_train.sp`: four triangular charges (2 ns rise, 40 ns fall) of 1/4, 1/2, 3/4 and all of the 83 fC full scale, 1 us apart, at code 16 and Cd 20 pF.
- `model_pulse.sp`: the fitted model beside the transistors, with the same 1 ns pulse at half scale.

The feedback network Rf || Cf is fitted from (V(in) - V(pre)) over the pin current, the closed loop from `pre` over the sensor current with Rf and Cf held, and the shaper from `out` over `pre`. Every fit runs between 100 kHz and 200 MHz (the feedback network up to 20 MHz), weighs each point against the largest magnitude of its record, and fails when its worst distance exceeds 5 % (3 % for the feedback network), when a parameter ends at a bound, or when a value is not finite.

The curvature at `out` is fitted from the train's four shaper peaks as a cubic through zero in the charge (`lagless.fit.fit_curvature`). With y the linear peak, the cubic reads y + k2_out y^2 + k3_out y^3, and the model applies it to the shaper's excursion about the baseline. The fit fails when the record does not hold four pulses, when a peak lies more than 0.02 % of full scale from the cubic, or when the bent terms reach 10 % of the full-scale peak.

## Cause

- **Closed loop.** The first model put the feedback pole Rf Cf in front of a closed-loop pair. With a dominant-pole amplifier the loop's feedback factor has a zero at exactly Rf Cf, so T/(1+T) holds that zero over the pair, and the channel's transimpedance is a pair alone. Fitted in that form with Cf free, the pair ran to 187 MHz with a damping of 4.1 and Cf to 0.15 pF, and with Rf Cf held from the network the worst error was 19.5 % of the transimpedance at tt.
- **Feedback network.** Above about 20 MHz the pin current also charges the input device's gate, and (V(in) - V(pre)) over it no longer reads Rf || Cf. Over the whole band the fit missed by 80 %.
- **Shaper.** Weighed point by point, the fit chased the baseline filter's doublet below 500 kHz and the edge feedthrough above 30 MHz, and missed the band by 47 % of the peak gain. The first model also lacked the RC behind the loop (1 kohm, 6 pF with the load).
- **Order of the poles.** The fitted response is gain s tau_cr over four poles, and only gain times tau_cr is seen at low frequency, so any real pole can take the CR's place. With the CR capacitor at half size (`tests/faults/cr_cap_half.patch`) the fit handed the slower output pole to the CR at ss_cold and ff_hot.
- **Echo precision.** ngspice's `echo` of a vector prints six digits, which left the operating points in volts with 1 uV steps on 0.5 V and Rf with a 1e-5 resolution at best.
- **64 charges.** The pulse finder of `lagless.inl` marks a pulse above 2 % of the largest current, and the smallest of 64 charges is 1.6 % of full scale, so it found 63 pulses.

## Fix

- The pair's input now carries the zero, tau_zero, fitted freely beside f_loop and zeta_loop (18 ns against Rf Cf = 22 ns at tt). The worst error fell to 2 % of the transimpedance up to 50 MHz.
- Rf and Cf are fitted from 100 kHz to 20 MHz.
- Every point is weighed against the record's largest magnitude, which gives the band where the pulse lives its due, and the model gains `tau_out`, the output RC, as a fourth pole. The shaper's fit then misses by 3 % of its peak gain, at the baseline filter's doublet.
- After the fit the slowest real pole is named the CR and the fastest the output RC, with the gain scaled to keep gain times tau_cr (`lagless.fit.ordered_poles`).
- The operating points are echoed in microvolts.
- The INL sweep finds each pulse in a window of its own (`lagless.sweep.pulses_by_window`) and hands all 64 to `lagless.inl.linearity`, which now takes the pulse count.

## Large-signal curvature

The linearity testbench finds 0.08 to 0.19 %FS of shaper-peak INL on transistors over eight triangular charges. The model's only curvature used to be k2 at `pre`, which the DC sweep puts at 1e-5 to 1e-4 /V, so its INL over 64 charges stayed below 0.001 %FS.

We looked for the curvature in the train at tt. The peak of `pre` already bends by 0.029 %FS over the four charges, against 0.052 %FS at `out`, so about half of it comes from the preamplifier's transient response, which the DC sweep does not see, and the rest from the shaper. The comparator reads `pre` only at DC, so the model lumps both at `out`. The polynomial is monotonic over the peaks, so the model's peak is the bent linear peak, and the small-signal fit is untouched.

- **Order.** Over the linearity testbench's eight charges a parabola through zero leaves up to 0.017 %FS, and a cubic 0.004 %FS (both at ss_cold). The cubic's INL over those charges is within 0.002 %FS of the bench's at every corner and at both ends of the vref range, so the fit is a cubic.
- **Time step.** The peaks come from the samples. At a 0.5 ns step they lie within 4e-5 of a 0.2 ns run's and the fitted terms within 1 %, and the train takes 25 to 40 s instead of about 70 to 100 s.
- **End of the record.** The last pulse's charge is integrated up to the end of the record. A record that ended 0.15 us after the last pulse read that charge 0.05 % high, which turned k3_out from +2.43 to -0.96 /V^2 at tt. The train now ends 0.55 us after the last pulse, about where the other pulses' windows end.

| Corner | k2_out (1/V) | k3_out (1/V^2) | INL of the train (%FS) | Error at half scale (%) |
|---|---|---|---|---|
| tt | -0.175 | 2.39 | 0.055 | 1.25 |
| ss_cold | -0.225 | 5.57 | 0.083 | 1.26 |
| ff_hot | -0.411 | 2.48 | 0.112 | 1.13 |

The model's INL now follows the transistors'. The model's figures come from `make sweeps` at the model's own code nearest vref 0.629 V (16, 12 and 18), and the transistors' from `signoff sim signoff/lagless.toml linearity --corner CORNER` at the codes of the two ends of the vref range (10 and 21, 7 and 18, 13 and 24). The last column is a scratch run of the 64 charges of the sweep on the extracted channel at code 16, with a 0.5 ns step.

| Corner | Model, 64 charges (%FS) | Model, 8 charges (%FS) | Transistors, 8 charges, low / high end (%FS) | Transistors, 64 charges, code 16 (%FS) |
|---|---|---|---|---|
| tt | 0.129 | 0.090 | 0.094 / 0.084 | 0.128 (0.090 over 8) |
| ss_cold | 0.190 | 0.133 | 0.148 / 0.129 | not run |
| ff_hot | 0.273 | 0.189 | 0.185 / 0.189 | 0.273 (0.190 over 8) |

Over the same eight charges the model lies between the transistors' two ends at every corner. Over all 64 charges it reads 1.4 times its eight-charge figure, which is 28 to 44 % above the transistors' eight-charge INL at its worse end. The transistors read the same over 64 charges, so the gap lies in the choice of charges and not in the model. The least-squares line over 64 charges reaches down to 1/64 of full scale, and the curve's ends lie further from it. The eight-charge column is therefore the one to compare with the specification's INL row.

## CR time-constant row

The project row `cr_time_constant` holds the fitted tau_cr between 50 and 110 ns. At tt it is 77 ns, 10 % above the 70 ns of the ideal network, because the baseline filter's MOS capacitor and the amplifier are folded into it. The passive corners (res +-14 %, MIM +-11.5 %) move it by x0.76 to x1.27, from 59 to 98 ns, and the limits leave about 15 % more for the baseline filter and the fit. The xc0 fault misses the row at every corner.

| Corner | tau_cr (ns) | tau_cr with xc0 at half size (ns) |
|---|---|---|
| tt | 77.4 | 22.4 |
| ss_cold | 96.3 | 31.2 |
| ff_hot | 59.2 | 15.1 |

The figures come from `signoff sim signoff/lagless.toml model --corner CORNER`, the fault's in a scratch copy with the patch applied. With the train in the bench, the patch still applies and the fault still misses the row at tt (22.1 ns). The errors of the first forms come from the fits run on the tt bench's AC record.

The row now reads its figure from a bench of its own, `shaper_cr` (`benches/shaper_cr.sp` and `lagless.cr`). It is the model bench's AC run in the high range, cut to the fit's band of 100 kHz to 200 MHz on the same frequency grid, and `lagless.fit.fit_shaper` on the same record format, so both benches fit the same points. At tt both print 67.443 ns. The fault `cr_cap_half` then reruns an AC run of about 8 s at each corner instead of the whole model bench. On a patched copy of the current design `signoff sim signoff/lagless.toml shaper_cr --corner CORNER` reads 16.2, 19.5 and 12.9 ns at tt, ss_cold and ff_hot, against 67.4, 82.7 and 52.1 ns without the patch, so the fault misses the row at every corner. The model bench still prints `tau_cr_ns` for the card.

## Stale model build

ngspice takes an OSDI card's unknown parameter with no error, so a `build/lagless_channel.osdi` built before k2_out and k3_out existed ran the model bench without them: `signoff sim signoff/lagless.toml model --corner tt`, started by hand without `make model`, printed 1.45 % against 1.25 % with the current build. Every make target that runs signoff builds the model first, and a bench run by hand needs `make model` after any change to `model/lagless_channel.va`.

## Gain of the low range at out

With one shaper gain for both ranges, the model's low-range peak read 0.98 % above the transistors' at tt (1.11 % at ss_cold), so the ratio of the ranges' gains read 3.862 on the model against 3.899 on the transistors at tt, an error of 0.96 %. The low range's own AC run shows two causes. Follower A's second sink moves `hg`, so follower B and the shaper see a gain 0.25 % lower than in the high range (fit_shaper on the low range's record: 0.3632 against 0.3641). The DAC's dump is tied to `pre` and its reference node couples `pre` back into the sinks on `in`, so the low range's transimpedance is 0.6 % under Rf Cf's below about 1 MHz, which the closed-loop pair and zero do not hold.

The card now has `gain_low`. The model bench computes, for each range, the impulse response of `out` per charge at its peak from the AC record (the trapezoid rule over a linear frequency axis) and the same from the model's transfer functions with the high range's shaper. `gain_low` is `gain` times the low range's ratio of the two over the high range's, so the high range's model is unchanged. At tt (`signoff sim signoff/lagless.toml model --corner tt`) the low range's ratio is 0.9897, `gain_low` 0.3603 against `gain` 0.3641, the low range's peak error 0.07 % (was 0.98 %), and the gain ratio 3.9026 on the model against 3.8993 on the transistors (0.08 %). The row `model_gain_ratio` holds this error at most 1 %.
