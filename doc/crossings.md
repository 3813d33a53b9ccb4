# Crossings

Each block's shortest bench was run once by `make crossings` (`signoff sim crossings/CONFIG.toml BENCH --corner CORNER --samples 0`, nominal devices, and `--at temp=27` for the trim search, as the tester trims at 27 C), on the date in its line, on the netlists that the configurations in signoff/ name (the drawn preamplifier core and DAC extracted, the rest schematic). This file is written by crossings/run.py; a miss that was mended keeps its note under doc/notes/. Figures marked printed are judged by no row here; where one exceeds the specification's limit, signoff/pending lists it.

| Corner | Conditions |
|---|---|
| ss_lowv_cold | ss, 1.7 V, -40 C, passives typical |
| ff_lowv_hot | ff, 1.7 V, 105 C, passives typical |
| ff_highv_cold | ff, 1.95 V, -40 C, passives typical |
| ss_rc_low | ss, 1.7 V, -40 C, res and cap low |
| ff_rc_high | ff, 1.95 V, 105 C, res and cap high |
| tt_rc_low | tt, 1.8 V, 27 C, res and cap low |
| tt_rc_high | tt, 1.8 V, 27 C, res and cap high |

| Bench | Block | Row | Limit | Worst | Where | Status | Run |
|---|---|---|---|---|---|---|---|
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ss_lowv_cold ramp=2u | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ff_lowv_hot ramp=20n | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ff_highv_cold ramp=20n | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ss_rc_low ramp=2u | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ff_rc_high ramp=2u | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | tt_rc_low ramp=20n | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | tt_rc_high ramp=1m | met on the schematic | 2026-12-21 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 73.468 deg | ss_lowv_cold cd=30p | met on the schematic | 2026-12-21 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.64 deg | ff_lowv_hot cd=30p | met on the schematic | 2026-12-21 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.231 deg | ff_highv_cold cd=30p | met on the schematic | 2026-12-21 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 70.873 deg | ss_rc_low cd=30p | met on the schematic | 2026-12-21 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 81.353 deg | ff_rc_high cd=30p | met on the schematic | 2026-12-21 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 73.867 deg | tt_rc_low cd=30p | met on the schematic | 2026-12-21 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.531 deg | tt_rc_high cd=30p | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 38.468 mV | ss_lowv_cold | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 100.09 mV | ss_lowv_cold | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 81.804 mV | ff_lowv_hot | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 75.473 mV | ff_lowv_hot | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 54.446 mV | ff_highv_cold | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 426.93 mV | ff_highv_cold | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 32.22 mV | ss_rc_low | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 65.994 mV | ss_rc_low | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 37.216 mV | ff_rc_high | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 119.88 mV | ff_rc_high | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 51.648 mV | tt_rc_low | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 281.54 mV | tt_rc_low | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 65.449 mV | tt_rc_high | met on the schematic | 2026-12-21 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 340.77 mV | tt_rc_high | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.2403 ns | ss_lowv_cold | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.03467 % | ss_lowv_cold | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.954 ns | ff_lowv_hot | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.037256 % | ff_lowv_hot | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.7188 ns | ff_highv_cold | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.036238 % | ff_highv_cold | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.5205 ns | ss_rc_low | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.032704 % | ss_rc_low | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.3002 ns | ff_rc_high | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.037354 % | ff_rc_high | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.1195 ns | tt_rc_low | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.031156 % | tt_rc_low | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.4075 ns | tt_rc_high | met on the schematic | 2026-12-21 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.036477 % | tt_rc_high | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 112.38 deg | ss_lowv_cold | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 111.3 deg | ff_lowv_hot | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 111.34 deg | ff_highv_cold | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 117.8 deg | ss_rc_low | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 116.49 deg | ff_rc_high | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 118.23 deg | tt_rc_low | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 115.03 deg | tt_rc_high | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.54799 % | ss_lowv_cold | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.4221 % | ff_lowv_hot | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.52581 % | ff_highv_cold | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.44752 % | ss_rc_low | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.47827 % | ff_rc_high | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.39651 % | tt_rc_low | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.55895 % | tt_rc_high | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.51314 %FS | ss_lowv_cold | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.48946 %FS | ff_lowv_hot | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.51468 %FS | ff_highv_cold | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.34101 %FS | ss_rc_low | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.67654 %FS | ff_rc_high | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.32692 %FS | tt_rc_low | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.69235 %FS | tt_rc_high | met on the schematic | 2026-12-21 |
| comparator_offset | comparator | offset_mv = -0.12248 |  |  | ss_lowv_cold | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = 0.00029496 |  |  | ff_lowv_hot | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = 3.8611e-05 |  |  | ff_highv_cold | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = -0.24797 |  |  | ss_rc_low | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = 0.00014914 |  |  | ff_rc_high | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = 8.3676e-05 |  |  | tt_rc_low | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = 0.00023808 |  |  | tt_rc_high | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.40148 mV | ss_lowv_cold | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.6895 mV | ff_lowv_hot | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.6611 mV | ff_highv_cold | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.44371 mV | ss_rc_low | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.58421 mV | ff_rc_high | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.65735 mV | tt_rc_low | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.54079 mV | tt_rc_high | met on the schematic | 2026-12-21 |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0066528 LSB | ss_lowv_cold | met | 2026-12-21 |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.604 nA | ss_lowv_cold | met | 2026-12-21 |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.010142 LSB | ff_lowv_hot | met | 2026-12-21 |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 45.031 nA | ff_lowv_hot | met | 2026-12-21 |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0063208 LSB | ff_highv_cold | met | 2026-12-21 |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.972 nA | ff_highv_cold | met | 2026-12-21 |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0066528 LSB | ss_rc_low | met | 2026-12-21 |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.604 nA | ss_rc_low | met | 2026-12-21 |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.010075 LSB | ff_rc_high | met | 2026-12-21 |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 45.262 nA | ff_rc_high | met | 2026-12-21 |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0081712 LSB | tt_rc_low | met | 2026-12-21 |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.938 nA | tt_rc_low | met | 2026-12-21 |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0081712 LSB | tt_rc_high | met | 2026-12-21 |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.938 nA | tt_rc_high | met | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 1.7579, error_high_mv = 1.858, drift_mv = 21.784..32.945 |  |  | ss_lowv_cold temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 0.5459, error_high_mv = 0.1592, drift_mv = 11.918..22.887 |  |  | ff_lowv_hot temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 0.4719, error_high_mv = 1.2745, drift_mv = 12.816..23.786 |  |  | ff_highv_cold temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 1.6885, error_high_mv = 1.3736, drift_mv = 20.689..31.951 |  |  | ss_rc_low temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 2.0109, error_high_mv = 2.4387, drift_mv = 13.685..24.569 |  |  | ff_rc_high temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 0.9687, error_high_mv = 0.3101, drift_mv = 16.003..27.171 |  |  | tt_rc_low temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 0.408, error_high_mv = 0.2255, drift_mv = 18.011..28.99 |  |  | tt_rc_high temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
