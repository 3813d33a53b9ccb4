# Crossings

Each block's shortest bench was run once on 2026-12-20 by `make crossings` (`signoff sim crossings/CONFIG.toml BENCH --corner CORNER --samples 0`, nominal devices), on the netlists that the configurations in signoff/ name (the drawn preamplifier core and DAC extracted, the rest schematic). This file is written by crossings/run.py.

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
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 74.236 deg | ss_lowv_cold cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.894 deg | ff_lowv_hot cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.413 deg | ff_highv_cold cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 72.028 deg | ss_rc_low cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 81.472 deg | ff_rc_high cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 74.304 deg | tt_rc_low cd=30p | met on the schematic |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.765 deg | tt_rc_high cd=30p | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 21.96 mV | ss_lowv_cold | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 54.106 mV | ff_lowv_hot | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 36.359 mV | ff_highv_cold | met on the schematic |
| headroom | preamplifier |  |  |  | ss_rc_low | did not run (exit 1) |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 35.179 mV | ff_rc_high | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 29.37 mV | tt_rc_low | met on the schematic |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 43.32 mV | tt_rc_high | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.2088 ns | ss_lowv_cold | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.03565 % | ss_lowv_cold | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.9454 ns | ff_lowv_hot | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.037955 % | ff_lowv_hot | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.7191 ns | ff_highv_cold | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.037162 % | ff_highv_cold | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.4759 ns | ss_rc_low | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.033535 % | ss_rc_low | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.2981 ns | ff_rc_high | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.038306 % | ff_rc_high | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.1117 ns | tt_rc_low | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.032126 % | tt_rc_low | met on the schematic |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.4027 ns | tt_rc_high | met on the schematic |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.037345 % | tt_rc_high | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 109.79 deg | ss_lowv_cold | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 105.66 deg | ff_lowv_hot | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 110.34 deg | ff_highv_cold | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 116.4 deg | ss_rc_low | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 115.19 deg | ff_rc_high | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 115.76 deg | tt_rc_low | met on the schematic |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 113.55 deg | tt_rc_high | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.5987 % | ss_lowv_cold | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.49408 % | ff_lowv_hot | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.53251 % | ff_highv_cold | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.52897 % | ss_rc_low | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.48651 % | ff_rc_high | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.42482 % | tt_rc_low | met on the schematic |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.57078 % | tt_rc_high | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.51223 %FS | ss_lowv_cold | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.48808 %FS | ff_lowv_hot | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.51558 %FS | ff_highv_cold | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.33936 %FS | ss_rc_low | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.67708 %FS | ff_rc_high | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.32776 %FS | tt_rc_low | met on the schematic |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.69317 %FS | tt_rc_high | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.40152 mV | ss_lowv_cold | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.68951 mV | ff_lowv_hot | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.66129 mV | ff_highv_cold | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.44335 mV | ss_rc_low | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.58406 mV | ff_rc_high | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.6576 mV | tt_rc_low | met on the schematic |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.54093 mV | tt_rc_high | met on the schematic |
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
