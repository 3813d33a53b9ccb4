# Transient steps of the benches

## Design

ngspice limits the step of a transient to its fourth argument, tmax, and without one to the smaller of tstep and a fiftieth of the span. The benches gave tstep as the resolution they wanted at the edges, so `tran 0.05n 600n` (pulse) took at least 12,000 steps, nearly all of them where nothing moves. Each long transient now names the largest step that its waveform needs. The sources' edges (PWL corners, pulse edges) are breakpoints, at which ngspice cuts the step and lets it grow again, so the pulses and the clock's edges are resolved as before. The largest step only bounds the step over the quiet stretches and over smooth peaks, where a peak or its time is read from the samples. Transients that ran past their last measure end there.

| Bench | Before | After | CPU before (s) | CPU after (s) |
|---|---|---|---|---|
| trim (`trim_search.sp`), 2 samples | `tran 1n 6.4u` | `tran 1n 6.4u 0 10n` | 315 | 195 |
| model (`model_pulse.sp`) | `tran 0.1n 700n` | `tran 0.1n 500n 0 0.5n` | 498 | 342 |
| model (`model_train.sp`) | `tran 0.5n 3.85u` | `tran 0.5n 3.85u 0 1n` | | |
| linearity, 2 ranges | `tran 0.5n 8.9u` | `tran 0.5n 8.9u 0 2n` | 700 | 262 |
| channel (`channel.sp`) | `tran 1n 18u` | `tran 1n 18u 0 10n` | 272 | 127 |
| channel (`channel_held.sp`) | `tran 0.5n 3u 0 0.5n` | `tran 0.5n 2.8u 0 0.5n` | | |
| pulse, 3 conditions | `tran 0.05n 600n` | `tran 0.05n 600n 0 0.5n` | 316 | 59 |
| noise, 2 ranges | `tran 0.1n 1u` | `tran 0.1n 1u 0 0.5n` | 165 | 57 |
| powerup, ramp and release | `tran 5n 120u 0 20n uic` | `tran 5n 120u 0 100n uic` | 112 | 38 |
| comparator_kickback (2 us) | `.tran 0.2n {4*period}` | `.tran 0.2n {4*period} 0 1n` | 88 | 31 |
| range_settle | `tran 2n 80u 0 10n` | `tran 2n 80u 0 50n` | 97 | 39 |
| shaper_overload | `tran 0.2n 500n`, `tran 0.5n 2.4u` | `tran 0.2n 500n 0 1n`, `tran 0.5n 2.4u 0 2n` | 65 | 29 |
| shaper_pulse | `tran 0.1n 700n` | `tran 0.1n 500n 0 0.5n` | 64 | 20 |
| powerdown (552 us) | `tran 1n $&window_stop 0 0.2u` | `tran 1n $&window_stop 0 1u` | 34 | 19 |
| trimdac_dnl (64 us), plain and 2 samples | `tran 10n $&stop 0 20n` | `tran 10n $&stop 0 100n` | 26 | 14 |

CPU is the user and system time of the whole `signoff sim` command at tt with `-j 1`, over all the points it ran, with the decks of 97fe96a and with these at the same time on the shared machine. It includes about 7 s of netlist preparation. The model bench's operating points, which did not change, now take about two thirds of its time.

## Check

Each changed bench was run once at tt with the old and the new decks: `signoff sim signoff/lagless.toml BENCH --corner tt -j 1`, the trim bench with `--samples 2` (mismatch samples 1 and 2 of the sign-off run), and `signoff sim signoff/trimdac.toml trimdac_dnl --corner tt --samples 2`. The preamplifier core and the DAC are extracted and the other cells are schematics, as in the sign-off run. A figure passes when it moves by less than a tenth of its margin, which is the distance of the old figure to the nearest limit of its row. The largest move is 1.5 % of its margin (`range_settle`), and the trim searches find the same codes and errors.

The trim (samples 1 and 2) and channel benches were also run at ss_cold in the same way. They found the same codes (8 and 19, and 11), errors within 0.1 uV, drifts to the last digit and the same `peak_ns` (64.604 ns), with 298 s against 188 s and 296 s against 130 s of CPU.

| Bench | Figure (point) | Row | Before | After | Margin | Move over margin |
|---|---|---|---|---|---|---|
| trim | code_low (sample 1) |  | 11 | 11 |  |  |
| trim | code_high (sample 1) |  | 22 | 22 |  |  |
| trim | error_low_mv (sample 1) | trim_error, at most 12 | 0.7645 | 0.7645 | 11.24 | 0.000 |
| trim | error_high_mv (sample 1) | trim_error, at most 12 | 0.1938 | 0.1938 | 11.81 | 0.000 |
| trim | drift_low_mv (sample 1) | trim_drift, at most 150 | 27.147 | 27.147 | 122.9 | 0.000 |
| trim | drift_high_mv (sample 1) | trim_drift, at most 150 | 16.068 | 16.068 | 133.9 | 0.000 |
| trim | code_low (sample 2) |  | 11 | 11 |  |  |
| trim | code_high (sample 2) |  | 22 | 22 |  |  |
| trim | error_low_mv (sample 2) | trim_error, at most 12 | 1.8824 | 1.8824 | 10.12 | 0.000 |
| trim | error_high_mv (sample 2) | trim_error, at most 12 | 1.8986 | 1.8986 | 10.1 | 0.000 |
| trim | drift_low_mv (sample 2) | trim_drift, at most 150 | 27.24 | 27.24 | 122.8 | 0.000 |
| trim | drift_high_mv (sample 2) | trim_drift, at most 150 | 16.138 | 16.138 | 133.9 | 0.000 |
| channel | code |  | 14 | 14 |  |  |
| channel | peak_ns | function_typical, 45 to 55 | 53.104 | 53.104 | 1.896 | 0.000 |
| linearity | inl_low_pct | inl, at most 1 | 0.061508 | 0.060678 | 0.9385 | 0.001 |
| linearity | inl_high_pct | inl, at most 1 | 0.046893 | 0.044484 | 0.9531 | 0.003 |
| linearity | inl_low_pct (lowgain 1) | low_inl, at most 1 | 0.036638 | 0.03662 | 0.9634 | 0.000 |
| linearity | inl_high_pct (lowgain 1) | low_inl, at most 1 | 0.031646 | 0.031953 | 0.9684 | 0.000 |
| model | peak_error_pct | model_agreement, at most 3 | 0.012287 | 0.017013 | 2.988 | 0.002 |
| model | peak_error_low_pct | model_agreement_low, at most 3 | 0.98313 | 0.98958 | 2.017 | 0.003 |
| model | tau_cr_ns | card only | 67.443 | 67.443 |  |  |
| pulse | rise_ns | rise_time, at most 25 | 6.0153 | 6.0247 | 18.98 | 0.000 |
| pulse | overshoot_pct | overshoot, at most 10 | 0.037094 | 0.037085 | 9.963 | 0.000 |
| pulse | rise_ns (lowgain 1) | low_rise_time, at most 25 | 5.9785 | 5.9854 | 19.02 | 0.000 |
| pulse | overshoot_pct (lowgain 1) | low_overshoot, at most 10 | 0.04654 | 0.046534 | 9.953 | 0.000 |
| pulse | peak_ns (lowgain 1) | low_peaking_time, 30 to 70 | 53.025 | 53.104 | 16.98 | 0.005 |
| pulse | rise_ns (cd 10p lowgain 1 share 1) | low_full_scale_rise, at most 25 | 3.7433 | 3.7563 | 21.26 | 0.001 |
| noise | enc_e | enc_typical, at most 2500 | 2158.7 | 2158.7 | 341.3 | 0.000 |
| noise | shaper_share_pct | shaper_noise_share, at most 50 | 40.465 | 40.465 | 9.535 | 0.000 |
| noise | enc_e (lowgain 1) | low_enc, at most 8000 | 6618.1 | 6617.9 | 1382 | 0.000 |
| powerup | ready_us | baseline_ready, at most 50 | 26.518 | 26.758 | 23.48 | 0.010 |
| powerup | ready_us (release 1) | release_baseline, at most 50 | 24.821 | 25.065 | 25.18 | 0.010 |
| range_settle | settle_us | range_settle, at most 5 | 2.0802 | 2.1251 | 2.92 | 0.015 |
| shaper_overload | recovery_pct | overload_recovery, at most 1 | 0.028612 | 0.028154 | 0.9714 | 0.000 |
| shaper_pulse | feedthrough_pct | shaper_feedthrough, at most 5 | 0.41182 | 0.39989 | 4.588 | 0.003 |
| powerdown | idd_ua | powerdown_current_typical, at most 1 | 0.0059498 | 0.0059457 | 0.9941 | 0.000 |
| powerdown | cmp_mv | powerdown_cmp, at most 100 | 0.00015555 | 0.00015555 | 100 | 0.000 |
| comparator_kickback | kick_mv | comparator_kickback, at most 1 | 0.59218 | 0.59295 | 0.4078 | 0.002 |
| trimdac_dnl | dnl_lsb | dnl, at most 0.5 | 0.0081712 | 0.0083988 | 0.4918 | 0.000 |
| trimdac_dnl | step_na | step, 40 to 50 | 44.938 | 44.938 | 4.938 | 0.000 |
| trimdac_dnl | dnl_lsb (sample 1) | dnl_mismatch, at most 0.5 | 0.063471 | 0.063225 | 0.4365 | 0.001 |
| trimdac_dnl | dnl_lsb (sample 2) | dnl_mismatch, at most 0.5 | 0.068907 | 0.068175 | 0.4311 | 0.002 |

## Steps kept short

- **Idle current.** The operating point leaves the comparator's output latch balanced (q and qb both at 0.84 V at tt), drawing a crowbar current. With 1 ns steps the transient lets it fall to one side within 1 us, and the supply bench reads 1.479 mA. With a largest step of 5 or 20 ns the latch stayed balanced for the whole 3 us, and the bench read 1.539 mA, the operating point's current, which misses `supply_current` (at most 1.5 mA). This was seen in a scratch copy of the supply bench's tt run at 1, 5 and 20 ns, and in the model bench, whose card took 1.539 mA as `idd`. The supply bench and `model_op.sp` keep their short steps.
- **Peaking time of the channel.** `channel.peak_ns` is read from the samples, and at tt it lies 1.9 ns inside `function_typical` (45 to 55 ns). `channel_held.sp` keeps its 0.5 ns largest step and only ends at 2.8 us, where its last measure reads.
- **Power-down.** A largest step of 1 us left no sample between 1.5 and 1.9 us, so the mean of `cmp` there failed. `cmp` holds its decision over that stretch, and it is now read at 1.9 us.

## Tried and not kept

- **Digital clock for the trim search.** With the clock from an XSPICE source (`d_osc` or `d_source`) in place of the pulse and its bridge, the clock's edges are no breakpoints. The search of sample 1 at tt took 2177 steps against 3180 and 45 s against 57 s, with the same codes and errors within 2 uV. At a largest step of 25 ns, though, the Icarus shim reported time reversals (`Error: time reversal ... in Icarus Shim VPI`), which void a run. The digital clock's events reach Icarus ahead of the analog step that holds them, and when ngspice rejects that step the shim sees the time go back. The pulse clock's events come from its bridge on accepted steps, so it was kept.
- **Slower clock edges.** 10 ns edges with the same crossing times gave 2957 steps and 4 % less time.
- **Operating points.** Every operating point of the channel ends in gmin stepping, about 800 Newton iterations and 3 to 4 s at tt, also from the previous point of a DC sweep. Source stepping alone (`gminsteps=0`) needed half the iterations at tt and gave `pre` within 5 nV, but it brings the bias core up from a zero supply, so it would need a check at every corner and crossing that the start-up never stays at zero current. It was not adopted.

## Operating points

Every operating point of the channel went through dynamic gmin stepping from zero, about 4.6 s of a 6 s single-op deck at tt. The decks that solve many operating points (trim_search, trim_held, headroom, model_op, linearity, range_change) now give ngspice a `.nodeset` near the bias core's running state (`ngate` 0.5 V, `pgate` 0.54 V), and the same op took 1.5 s. The solution is the same: with the nodeset, the trim bench (two samples at tt, ss_cold and ff_hot), headroom (three corners), the model bench (tt) and range_change (tt) printed the same codes and figures as the clean-clone sign-off run at 6743e75 to the last printed digit or within 1e-7 mV, and linearity at tt moved one low-range INL end from 0.02519 to 0.02538 %FS (limit 1 %FS). A trim run took 52 to 58 s at tt against 120 to 124 s in that sign-off run, where eight runs shared the cores.
