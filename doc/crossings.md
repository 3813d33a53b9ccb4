# Crossings

Each block's shortest bench was run once on 2026-12-21 by `make crossings` (`signoff sim crossings/CONFIG.toml BENCH --corner CORNER --samples 0`, nominal devices), on the netlists that the configurations in signoff/ name (the drawn preamplifier core and DAC extracted, the rest schematic). This file is written by crossings/run.py; a miss that was mended keeps its note under doc/notes/. Figures marked printed are judged by no row here; where one exceeds the specification's limit, signoff/pending lists it.

| Corner | Conditions |
|---|---|
| ss_lowv_cold | ss, 1.7 V, -40 C, passives typical |
| ff_lowv_hot | ff, 1.7 V, 105 C, passives typical |
| ff_highv_cold | ff, 1.95 V, -40 C, passives typical |
| ss_rc_low | ss, 1.7 V, -40 C, res and cap low |
| ff_rc_high | ff, 1.95 V, 105 C, res and cap high |
| tt_rc_low | tt, 1.8 V, 27 C, res and cap low |
| tt_rc_high | tt, 1.8 V, 27 C, res and cap high |

| Bench | Block | Row | Limit | Worst | Where | Status |
|---|---|---|---|---|---|---|
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ss_lowv_cold ramp=2u | met on the schematic |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ff_lowv_hot ramp=20n | met on the schematic |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ff_highv_cold ramp=20n | met on the schematic |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ss_rc_low ramp=2u | met on the schematic |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ff_rc_high ramp=2u | met on the schematic |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | tt_rc_low ramp=20n | met on the schematic |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | tt_rc_high ramp=1m | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 73.468 deg | ss_lowv_cold cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.64 deg | ff_lowv_hot cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.231 deg | ff_highv_cold cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 70.873 deg | ss_rc_low cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 81.353 deg | ff_rc_high cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 73.867 deg | tt_rc_low cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.531 deg | tt_rc_high cd=30p | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 38.468 mV | ss_lowv_cold | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 81.804 mV | ff_lowv_hot | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 54.446 mV | ff_highv_cold | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 32.22 mV | ss_rc_low | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 37.216 mV | ff_rc_high | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 51.648 mV | tt_rc_low | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 65.449 mV | tt_rc_high | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.2403 ns | ss_lowv_cold | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.03467 % | ss_lowv_cold | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.954 ns | ff_lowv_hot | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.037256 % | ff_lowv_hot | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.7188 ns | ff_highv_cold | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.036238 % | ff_highv_cold | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.5205 ns | ss_rc_low | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.032704 % | ss_rc_low | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.3002 ns | ff_rc_high | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.037354 % | ff_rc_high | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.1195 ns | tt_rc_low | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.031156 % | tt_rc_low | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.4075 ns | tt_rc_high | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.036477 % | tt_rc_high | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 109.79 deg | ss_lowv_cold | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 105.66 deg | ff_lowv_hot | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 110.34 deg | ff_highv_cold | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 116.4 deg | ss_rc_low | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 115.19 deg | ff_rc_high | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 115.76 deg | tt_rc_low | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 113.55 deg | tt_rc_high | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.59498 % | ss_lowv_cold | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.49362 % | ff_lowv_hot | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.53303 % | ff_highv_cold | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.52206 % | ss_rc_low | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.48662 % | ff_rc_high | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.4245 % | tt_rc_low | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.57086 % | tt_rc_high | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.51093 %FS | ss_lowv_cold | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.48757 %FS | ff_lowv_hot | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.51511 %FS | ff_highv_cold | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.33819 %FS | ss_rc_low | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.67674 %FS | ff_rc_high | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.32708 %FS | tt_rc_low | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.69246 %FS | tt_rc_high | met on the schematic |
| comparator_offset | comparator | offset_mv = -0.12248 |  |  | ss_lowv_cold | printed; its rows hold at the sign-off corners only |
| comparator_offset | comparator | offset_mv = 0.00029496 |  |  | ff_lowv_hot | printed; its rows hold at the sign-off corners only |
| comparator_offset | comparator | offset_mv = 3.8611e-05 |  |  | ff_highv_cold | printed; its rows hold at the sign-off corners only |
| comparator_offset | comparator | offset_mv = -0.24797 |  |  | ss_rc_low | printed; its rows hold at the sign-off corners only |
| comparator_offset | comparator | offset_mv = 0.00014914 |  |  | ff_rc_high | printed; its rows hold at the sign-off corners only |
| comparator_offset | comparator | offset_mv = 8.3676e-05 |  |  | tt_rc_low | printed; its rows hold at the sign-off corners only |
| comparator_offset | comparator | offset_mv = 0.00023808 |  |  | tt_rc_high | printed; its rows hold at the sign-off corners only |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.40148 mV | ss_lowv_cold | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.6895 mV | ff_lowv_hot | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.6611 mV | ff_highv_cold | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.44371 mV | ss_rc_low | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.58421 mV | ff_rc_high | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.65735 mV | tt_rc_low | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.54079 mV | tt_rc_high | met on the schematic |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0066528 LSB | ss_lowv_cold | met |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.604 nA | ss_lowv_cold | met |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.010142 LSB | ff_lowv_hot | met |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 45.031 nA | ff_lowv_hot | met |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0063208 LSB | ff_highv_cold | met |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.972 nA | ff_highv_cold | met |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0066528 LSB | ss_rc_low | met |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.604 nA | ss_rc_low | met |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.010075 LSB | ff_rc_high | met |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 45.262 nA | ff_rc_high | met |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0081712 LSB | tt_rc_low | met |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.938 nA | tt_rc_low | met |
| trimdac_dnl | DAC | Worst differential nonlinearity over the 32 codes, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at most 0.5 | 0.0081712 LSB | tt_rc_high | met |
| trimdac_dnl | DAC | DAC step from code 0 to 31, iout at 0.4 V and dump at 0.6 V, 720 nA reference | at least 40, at most 50 | 44.938 nA | tt_rc_high | met |
| trim | DAC, comparator and trim logic | error_low_mv = 5.987, error_high_mv = 0.6464, drift_mv = 46.497..68.441 |  |  | ss_lowv_cold | printed; its rows hold at the sign-off corners only |
| trim | DAC, comparator and trim logic | error_low_mv = 0.3959, error_high_mv = 1.1337, drift_mv = 17.675..33.834 |  |  | ff_lowv_hot | printed; its rows hold at the sign-off corners only |
| trim | DAC, comparator and trim logic | error_low_mv = 0.346, error_high_mv = 0.0075, drift_mv = 28.433..51.739 |  |  | ff_highv_cold | printed; its rows hold at the sign-off corners only |
| trim | DAC, comparator and trim logic | error_low_mv = 13.685, error_high_mv = 2.5045, drift_mv = 47.55..64.119 |  |  | ss_rc_low | printed; its rows hold at the sign-off corners only |
| trim | DAC, comparator and trim logic | error_low_mv = 0.2767, error_high_mv = 0.1658, drift_mv = 19.908..35.944 |  |  | ff_rc_high | printed; its rows hold at the sign-off corners only |
| trim | DAC, comparator and trim logic | error_low_mv = 0.9687, error_high_mv = 0.3101, drift_mv = 16.003..27.171 |  |  | tt_rc_low | printed; its rows hold at the sign-off corners only |
| trim | DAC, comparator and trim logic | error_low_mv = 0.408, error_high_mv = 0.2255, drift_mv = 18.011..28.99 |  |  | tt_rc_high | printed; its rows hold at the sign-off corners only |
