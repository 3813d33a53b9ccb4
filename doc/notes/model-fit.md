# Model fit: the loop's zero, the output RC and the order of the shaper's poles

## Design

The model bench (`benches/model.py`) fits the card of `model/lagless_channel.va` from three short runs of the extracted channel at each corner, and `lagless/fit.py` holds the fits:

- `model_ac.sp`: AC from the sensor current (Cd 20 pF, code 16) to `pre`, `out`, `in` and the pin current, 10 kHz to 1 GHz.
- `model_op.sp`: operating points at -40, 27 and 105 C (code 0, code 0 with 1 uA into `in`, code 31), a DC sweep of the input current from 0 to 2 uA at code 16, and a 2 us transient for the idle current and the baseline of `out`.
- `model_pulse.sp`: the fitted model beside the transistors, with the same 1 ns pulse at half scale.

The feedback network Rf || Cf is fitted from (V(in) - V(pre)) over the pin current, the closed loop from `pre` over the sensor current with Rf and Cf held, and the shaper from `out` over `pre`. Every fit runs between 100 kHz and 200 MHz (the feedback network up to 20 MHz), weighs each point against the largest magnitude of its record, and fails when its worst distance exceeds 5 % (3 % for the feedback network), when a parameter ends at a bound, or when a value is not finite.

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

## CR time-constant row

The project row `cr_time_constant` holds the fitted tau_cr between 50 and 110 ns. At tt it is 77 ns, 10 % above the 70 ns of the ideal network, because the baseline filter's MOS capacitor and the amplifier are folded into it. The passive corners (res +-14 %, MIM +-11.5 %) move it by x0.76 to x1.27, from 59 to 98 ns, and the limits leave about 15 % more for the baseline filter and the fit. The xc0 fault misses the row at every corner.

| Corner | tau_cr (ns) | tau_cr with xc0 at half size (ns) |
|---|---|---|
| tt | 77.4 | 22.4 |
| ss_cold | 96.3 | 31.2 |
| ff_hot | 59.2 | 15.1 |

The figures come from `signoff sim signoff/lagless.toml model --corner CORNER`, the fault's in a scratch copy with the patch applied. The errors of the first forms come from the fits run on the tt bench's AC record.
