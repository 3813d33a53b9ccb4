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
| startup | bias | Bias current 20 us after pd is released, over its operating-point value | at least 0.95, at most 1.05 | 1 | ss_lowv_cold release=1 | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 0.99999 | ff_lowv_hot ramp=20n | met on the schematic | 2026-12-21 |
| startup | bias | Bias current 20 us after pd is released, over its operating-point value | at least 0.95, at most 1.05 | 1 | ff_lowv_hot release=1 | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1.0002 | ff_highv_cold ramp=20n | met on the schematic | 2026-12-21 |
| startup | bias | Bias current 20 us after pd is released, over its operating-point value | at least 0.95, at most 1.05 | 1 | ff_highv_cold release=1 | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | ss_rc_low ramp=2u | met on the schematic | 2026-12-21 |
| startup | bias | Bias current 20 us after pd is released, over its operating-point value | at least 0.95, at most 1.05 | 1 | ss_rc_low release=1 | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 0.99999 | ff_rc_high ramp=2u | met on the schematic | 2026-12-21 |
| startup | bias | Bias current 20 us after pd is released, over its operating-point value | at least 0.95, at most 1.05 | 1 | ff_rc_high release=1 | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | tt_rc_low ramp=2u | met on the schematic | 2026-12-21 |
| startup | bias | Bias current 20 us after pd is released, over its operating-point value | at least 0.95, at most 1.05 | 1 | tt_rc_low release=1 | met on the schematic | 2026-12-21 |
| startup | bias | Bias current after a supply ramp from zero, over its operating-point value | at least 0.95, at most 1.05 | 1 | tt_rc_high ramp=2u | met on the schematic | 2026-12-21 |
| startup | bias | Bias current 20 us after pd is released, over its operating-point value | at least 0.95, at most 1.05 | 1 | tt_rc_high release=1 | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the start of a 2 us supply ramp until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 34.942 us | ss_lowv_cold | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the release of pd until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 33.272 us | ss_lowv_cold release=1 | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the start of a 2 us supply ramp until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 38.733 us | ff_lowv_hot | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the release of pd until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 37.19 us | ff_lowv_hot release=1 | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the start of a 2 us supply ramp until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 35.038 us | ff_highv_cold | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the release of pd until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 33.312 us | ff_highv_cold release=1 | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the start of a 2 us supply ramp until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 30.925 us | ss_rc_low | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the release of pd until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 29.226 us | ss_rc_low release=1 | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the start of a 2 us supply ramp until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 41.946 us | ff_rc_high | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the release of pd until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 40.354 us | ff_rc_high release=1 | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the start of a 2 us supply ramp until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 32.119 us | tt_rc_low | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the release of pd until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 30.185 us | tt_rc_low release=1 | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the start of a 2 us supply ramp until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 39.645 us | tt_rc_high | met on the schematic | 2026-12-21 |
| powerup | bias and shaper baseline | Time from the release of pd until out stays within 1 % of full scale (0.2 mV) of its final value, code 16 held | at most 50 | 38.059 us | tt_rc_high release=1 | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, 50 ns peaking, DAC mid-code, from .noise | at most 4000 | 1723.9 e | ss_lowv_cold | met on the schematic | 2026-12-21 |
| noise | channel | Stretch: ENC at the typical corner | at most 2500 | 1723.9 e | ss_lowv_cold | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | Shaper's own share of the output noise power at Cd 20 pF and mid-code | at most 50 | 43.886 % | ss_lowv_cold | met on the schematic | 2026-12-21 |
| noise | channel | ENC at the typical corner against the noise budget of the sources, Cd 20 pF, code 16, from .noise from 1 Hz | at most 2000 | 1723.9 e | ss_lowv_cold | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, code 16, from .noise from 1 Hz, against the noise budget of the sources | at most 2250 | 1723.9 e | ss_lowv_cold | met on the schematic | 2026-12-21 |
| noise | channel | Share of the output noise power below 100 kHz, where the CR does not shape it, Cd 20 pF, code 16 | at most 8 | 6.1861 % | ss_lowv_cold | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, DAC mid-code, from .noise from 1 Hz | at most 8000 | 5039.3 e | ss_lowv_cold lowgain=1 | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, 50 ns peaking, DAC mid-code, from .noise | at most 4000 | 2172.3 e | ff_lowv_hot | met on the schematic | 2026-12-21 |
| noise | channel | Stretch: ENC at the typical corner | at most 2500 | 2172.3 e | ff_lowv_hot | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | Shaper's own share of the output noise power at Cd 20 pF and mid-code | at most 50 | 41.034 % | ff_lowv_hot | met on the schematic | 2026-12-21 |
| noise | channel | ENC at the typical corner against the noise budget of the sources, Cd 20 pF, code 16, from .noise from 1 Hz | at most 2000 | 2172.3 e | ff_lowv_hot | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, code 16, from .noise from 1 Hz, against the noise budget of the sources | at most 2250 | 2172.3 e | ff_lowv_hot | met on the schematic | 2026-12-21 |
| noise | channel | Share of the output noise power below 100 kHz, where the CR does not shape it, Cd 20 pF, code 16 | at most 8 | 5.8832 % | ff_lowv_hot | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, DAC mid-code, from .noise from 1 Hz | at most 8000 | 6173.1 e | ff_lowv_hot lowgain=1 | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, 50 ns peaking, DAC mid-code, from .noise | at most 4000 | 1698.3 e | ff_highv_cold | met on the schematic | 2026-12-21 |
| noise | channel | Stretch: ENC at the typical corner | at most 2500 | 1698.3 e | ff_highv_cold | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | Shaper's own share of the output noise power at Cd 20 pF and mid-code | at most 50 | 45.043 % | ff_highv_cold | met on the schematic | 2026-12-21 |
| noise | channel | ENC at the typical corner against the noise budget of the sources, Cd 20 pF, code 16, from .noise from 1 Hz | at most 2000 | 1698.3 e | ff_highv_cold | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, code 16, from .noise from 1 Hz, against the noise budget of the sources | at most 2250 | 1698.3 e | ff_highv_cold | met on the schematic | 2026-12-21 |
| noise | channel | Share of the output noise power below 100 kHz, where the CR does not shape it, Cd 20 pF, code 16 | at most 8 | 6.401 % | ff_highv_cold | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, DAC mid-code, from .noise from 1 Hz | at most 8000 | 4973.3 e | ff_highv_cold lowgain=1 | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, 50 ns peaking, DAC mid-code, from .noise | at most 4000 | 1711.7 e | ss_rc_low | met on the schematic | 2026-12-21 |
| noise | channel | Stretch: ENC at the typical corner | at most 2500 | 1711.7 e | ss_rc_low | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | Shaper's own share of the output noise power at Cd 20 pF and mid-code | at most 50 | 38.249 % | ss_rc_low | met on the schematic | 2026-12-21 |
| noise | channel | ENC at the typical corner against the noise budget of the sources, Cd 20 pF, code 16, from .noise from 1 Hz | at most 2000 | 1711.7 e | ss_rc_low | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, code 16, from .noise from 1 Hz, against the noise budget of the sources | at most 2250 | 1711.7 e | ss_rc_low | met on the schematic | 2026-12-21 |
| noise | channel | Share of the output noise power below 100 kHz, where the CR does not shape it, Cd 20 pF, code 16 | at most 8 | 4.9606 % | ss_rc_low | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, DAC mid-code, from .noise from 1 Hz | at most 8000 | 4695.4 e | ss_rc_low lowgain=1 | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, 50 ns peaking, DAC mid-code, from .noise | at most 4000 | 2192.9 e | ff_rc_high | met on the schematic | 2026-12-21 |
| noise | channel | Stretch: ENC at the typical corner | at most 2500 | 2192.9 e | ff_rc_high | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | Shaper's own share of the output noise power at Cd 20 pF and mid-code | at most 50 | 45.863 % | ff_rc_high | met on the schematic | 2026-12-21 |
| noise | channel | ENC at the typical corner against the noise budget of the sources, Cd 20 pF, code 16, from .noise from 1 Hz | at most 2000 | 2192.9 e | ff_rc_high | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, code 16, from .noise from 1 Hz, against the noise budget of the sources | at most 2250 | 2192.9 e | ff_rc_high | met on the schematic | 2026-12-21 |
| noise | channel | Share of the output noise power below 100 kHz, where the CR does not shape it, Cd 20 pF, code 16 | at most 8 | 7.5582 % | ff_rc_high | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, DAC mid-code, from .noise from 1 Hz | at most 8000 | 6583.9 e | ff_rc_high lowgain=1 | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, 50 ns peaking, DAC mid-code, from .noise | at most 4000 | 1924 e | tt_rc_low | met on the schematic | 2026-12-21 |
| noise | channel | Stretch: ENC at the typical corner | at most 2500 | 1924 e | tt_rc_low | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | Shaper's own share of the output noise power at Cd 20 pF and mid-code | at most 50 | 36.881 % | tt_rc_low | met on the schematic | 2026-12-21 |
| noise | channel | ENC at the typical corner against the noise budget of the sources, Cd 20 pF, code 16, from .noise from 1 Hz | at most 2000 | 1924 e | tt_rc_low | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, code 16, from .noise from 1 Hz, against the noise budget of the sources | at most 2250 | 1924 e | tt_rc_low | met on the schematic | 2026-12-21 |
| noise | channel | Share of the output noise power below 100 kHz, where the CR does not shape it, Cd 20 pF, code 16 | at most 8 | 5.2295 % | tt_rc_low | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, DAC mid-code, from .noise from 1 Hz | at most 8000 | 5242.4 e | tt_rc_low lowgain=1 | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, 50 ns peaking, DAC mid-code, from .noise | at most 4000 | 1970.5 e | tt_rc_high | met on the schematic | 2026-12-21 |
| noise | channel | Stretch: ENC at the typical corner | at most 2500 | 1970.5 e | tt_rc_high | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | Shaper's own share of the output noise power at Cd 20 pF and mid-code | at most 50 | 47.155 % | tt_rc_high | met on the schematic | 2026-12-21 |
| noise | channel | ENC at the typical corner against the noise budget of the sources, Cd 20 pF, code 16, from .noise from 1 Hz | at most 2000 | 1970.5 e | tt_rc_high | printed; its row holds at tt only | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, code 16, from .noise from 1 Hz, against the noise budget of the sources | at most 2250 | 1970.5 e | tt_rc_high | met on the schematic | 2026-12-21 |
| noise | channel | Share of the output noise power below 100 kHz, where the CR does not shape it, Cd 20 pF, code 16 | at most 8 | 7.6792 % | tt_rc_high | met on the schematic | 2026-12-21 |
| noise | channel | ENC at Cd 20 pF, DAC mid-code, from .noise from 1 Hz | at most 8000 | 6000.9 e | tt_rc_high lowgain=1 | met on the schematic | 2026-12-21 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 73.74 deg | ss_lowv_cold cd=30p | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 72.285 deg | ss_lowv_cold cd=30p lowgain=1 | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.787 deg | ff_lowv_hot cd=30p | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 75.861 deg | ff_lowv_hot cd=30p lowgain=1 | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.98 deg | ff_highv_cold cd=30p | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 74.998 deg | ff_highv_cold cd=30p lowgain=1 | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 70.874 deg | ss_rc_low cd=30p | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 69.849 deg | ss_rc_low cd=30p lowgain=1 | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 81.587 deg | ff_rc_high cd=30p | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.751 deg | ff_rc_high cd=30p lowgain=1 | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 73.78 deg | tt_rc_low cd=30p | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 72.554 deg | tt_rc_low cd=30p lowgain=1 | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 78.873 deg | tt_rc_high cd=30p | met on the schematic | 2026-12-22 |
| loop | preamplifier | Preamplifier loop phase margin, Cd 10 to 30 pF | at least 50 | 77.049 deg | tt_rc_high cd=30p lowgain=1 | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 38.744 mV | ss_lowv_cold | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 107.46 mV | ss_lowv_cold | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Low range: smallest Vds - Vdsat of the preamplifier's signal-path devices, idle and full scale at code 16 and at the codes of both ends of the vref range | at least 20 | 38.394 mV | ss_lowv_cold | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Move of pre between the ranges at the same code: code 16 and the codes of both ends of the vref range, at 27 C and the corner's temperature | at most 12 | 7.738 mV | ss_lowv_cold | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 81.592 mV | ff_lowv_hot | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 75.871 mV | ff_lowv_hot | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Low range: smallest Vds - Vdsat of the preamplifier's signal-path devices, idle and full scale at code 16 and at the codes of both ends of the vref range | at least 20 | 81.259 mV | ff_lowv_hot | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Move of pre between the ranges at the same code: code 16 and the codes of both ends of the vref range, at 27 C and the corner's temperature | at most 12 | 7.7979 mV | ff_lowv_hot | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 55.428 mV | ff_highv_cold | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 240.83 mV | ff_highv_cold | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Low range: smallest Vds - Vdsat of the preamplifier's signal-path devices, idle and full scale at code 16 and at the codes of both ends of the vref range | at least 20 | 55.319 mV | ff_highv_cold | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Move of pre between the ranges at the same code: code 16 and the codes of both ends of the vref range, at 27 C and the corner's temperature | at most 12 | 7.2536 mV | ff_highv_cold | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 32.047 mV | ss_rc_low | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 72.505 mV | ss_rc_low | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Low range: smallest Vds - Vdsat of the preamplifier's signal-path devices, idle and full scale at code 16 and at the codes of both ends of the vref range | at least 20 | 31.55 mV | ss_rc_low | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Move of pre between the ranges at the same code: code 16 and the codes of both ends of the vref range, at 27 C and the corner's temperature | at most 12 | 8.0906 mV | ss_rc_low | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 42.084 mV | ff_rc_high | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 117.43 mV | ff_rc_high | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Low range: smallest Vds - Vdsat of the preamplifier's signal-path devices, idle and full scale at code 16 and at the codes of both ends of the vref range | at least 20 | 70.551 mV | ff_rc_high | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Move of pre between the ranges at the same code: code 16 and the codes of both ends of the vref range, at 27 C and the corner's temperature | at most 12 | 7.65 mV | ff_rc_high | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 51.145 mV | tt_rc_low | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 227.84 mV | tt_rc_low | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Low range: smallest Vds - Vdsat of the preamplifier's signal-path devices, idle and full scale at code 16 and at the codes of both ends of the vref range | at least 20 | 50.908 mV | tt_rc_low | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Move of pre between the ranges at the same code: code 16 and the codes of both ends of the vref range, at 27 C and the corner's temperature | at most 12 | 8.0226 mV | tt_rc_low | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the preamplifier's signal-path devices: idle and full scale at code 16, and full scale at the codes of both ends of the vref range | at least 20 | 65.907 mV | tt_rc_high | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Smallest Vds - Vdsat of the shaper amplifier's and baseline's devices at idle, which leaves 20 mV once the full-scale swing of about 21 mV at out has moved their nodes | at least 50 | 264.37 mV | tt_rc_high | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Low range: smallest Vds - Vdsat of the preamplifier's signal-path devices, idle and full scale at code 16 and at the codes of both ends of the vref range | at least 20 | 65.696 mV | tt_rc_high | met on the schematic | 2026-12-22 |
| headroom | preamplifier | Move of pre between the ranges at the same code: code 16 and the codes of both ends of the vref range, at 27 C and the corner's temperature | at most 12 | 7.167 mV | tt_rc_high | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.4654 ns | ss_lowv_cold | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.03445 % | ss_lowv_cold | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 25 | 6.5547 ns | ss_lowv_cold lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 10 | 0.044133 % | ss_lowv_cold lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at full scale (228 fC), Cd 10 pF, where pre must sink the most current | at most 25 | 4.1062 ns | ss_lowv_cold cd=10p lowgain=1 share=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Shaper peaking time, 1 ns pulse at half scale, Cd 20 pF | at least 30, at most 70 | 52.104 ns | ss_lowv_cold lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.2 ns | ff_lowv_hot | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.042713 % | ff_lowv_hot | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 25 | 6.5505 ns | ff_lowv_hot lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 10 | 0.052199 % | ff_lowv_hot lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at full scale (228 fC), Cd 10 pF, where pre must sink the most current | at most 25 | 4.1156 ns | ff_lowv_hot cd=10p lowgain=1 share=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Shaper peaking time, 1 ns pulse at half scale, Cd 20 pF | at least 30, at most 70 | 56.604 ns | ff_lowv_hot lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.8684 ns | ff_highv_cold | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.037611 % | ff_highv_cold | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 25 | 6.2463 ns | ff_highv_cold lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 10 | 0.04832 % | ff_highv_cold lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at full scale (228 fC), Cd 10 pF, where pre must sink the most current | at most 25 | 3.8831 ns | ff_highv_cold cd=10p lowgain=1 share=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Shaper peaking time, 1 ns pulse at half scale, Cd 20 pF | at least 30, at most 70 | 52.104 ns | ff_highv_cold lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.7489 ns | ss_rc_low | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.032772 % | ss_rc_low | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 25 | 5.6441 ns | ss_rc_low lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 10 | 0.14393 % | ss_rc_low lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at full scale (228 fC), Cd 10 pF, where pre must sink the most current | at most 25 | 3.6011 ns | ss_rc_low cd=10p lowgain=1 share=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Shaper peaking time, 1 ns pulse at half scale, Cd 20 pF | at least 30, at most 70 | 40.604 ns | ss_rc_low lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.5523 ns | ff_rc_high | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.042702 % | ff_rc_high | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 25 | 7.1754 ns | ff_rc_high lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 10 | 0.053795 % | ff_rc_high lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at full scale (228 fC), Cd 10 pF, where pre must sink the most current | at most 25 | 4.4232 ns | ff_rc_high cd=10p lowgain=1 share=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Shaper peaking time, 1 ns pulse at half scale, Cd 20 pF | at least 30, at most 70 | 69.104 ns | ff_rc_high lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 5.3614 ns | tt_rc_low | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.033755 % | tt_rc_low | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 25 | 5.4135 ns | tt_rc_low lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 10 | 0.04302 % | tt_rc_low lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at full scale (228 fC), Cd 10 pF, where pre must sink the most current | at most 25 | 3.4595 ns | tt_rc_low cd=10p lowgain=1 share=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Shaper peaking time, 1 ns pulse at half scale, Cd 20 pF | at least 30, at most 70 | 41.104 ns | tt_rc_low lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale, Cd 20 pF | at most 25 | 6.621 ns | tt_rc_high | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale, Cd 20 pF | at most 10 | 0.038853 % | tt_rc_high | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 25 | 7.1113 ns | tt_rc_high lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier overshoot, 1 ns pulse at half scale (114 fC), Cd 20 pF | at most 10 | 0.048608 % | tt_rc_high lowgain=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Preamplifier 10-90% rise, 1 ns pulse at full scale (228 fC), Cd 10 pF, where pre must sink the most current | at most 25 | 4.3616 ns | tt_rc_high cd=10p lowgain=1 share=1 | met on the schematic | 2026-12-22 |
| pulse | preamplifier | Shaper peaking time, 1 ns pulse at half scale, Cd 20 pF | at least 30, at most 70 | 65.604 ns | tt_rc_high lowgain=1 | met on the schematic | 2026-12-22 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 113.41 deg | ss_lowv_cold | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 111.28 deg | ff_lowv_hot | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 112.54 deg | ff_highv_cold | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 118.6 deg | ss_rc_low | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 116.84 deg | ff_rc_high | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 119.55 deg | tt_rc_low | met on the schematic | 2026-12-21 |
| shaper_loop | shaper | Shaper amplifier loop phase margin | at least 50 | 116.13 deg | tt_rc_high | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.46416 % | ss_lowv_cold | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.35243 % | ff_lowv_hot | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.44674 % | ff_highv_cold | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.373 % | ss_rc_low | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.40747 % | ff_rc_high | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.32963 % | tt_rc_low | met on the schematic | 2026-12-21 |
| shaper_pulse | shaper | Lead of out over the shaper's filter node before the peak, over the peak, 1 ns pulse at half scale | at most 5 | 0.48045 % | tt_rc_high | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.01188 %FS | ss_lowv_cold | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.04445 %FS | ff_lowv_hot | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.019995 %FS | ff_highv_cold | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.0016135 %FS | ss_rc_low | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.081896 %FS | ff_rc_high | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.012426 %FS | tt_rc_low | met on the schematic | 2026-12-21 |
| shaper_overload | shaper | Distance of out from its baseline 2 us after a tenfold 1 ns overload, over full scale | at most 1 | 0.053171 %FS | tt_rc_high | met on the schematic | 2026-12-21 |
| comparator_offset | comparator | offset_mv = -0.12731 |  |  | ss_lowv_cold | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = 0.00028869 |  |  | ff_lowv_hot | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = 2.7365e-05 |  |  | ff_highv_cold | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = -0.24849 |  |  | ss_rc_low | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = -5.4297e-06 |  |  | ff_rc_high | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = 2.2493e-05 |  |  | tt_rc_low | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_offset | comparator | offset_mv = 0.00010068 |  |  | tt_rc_high | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.39953 mV | ss_lowv_cold | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.68013 mV | ff_lowv_hot | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.64759 mV | ff_highv_cold | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.4438 mV | ss_rc_low | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.55577 mV | ff_rc_high | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.64859 mV | tt_rc_low | met on the schematic | 2026-12-21 |
| comparator_kickback | comparator | Largest excursion of pre over one comparator decision, channel at code 16 | at most 1 | 0.53176 mV | tt_rc_high | met on the schematic | 2026-12-21 |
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
| trim | DAC, comparator and trim logic | error_low_mv = 1.7578, error_high_mv = 1.8584, drift_mv = 21.783..32.944 |  |  | ss_lowv_cold temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 0.5457, error_high_mv = 0.1565, drift_mv = 11.917..22.886 |  |  | ff_lowv_hot temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 0.4759, error_high_mv = 1.2766, drift_mv = 12.815..23.785 |  |  | ff_highv_cold temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 1.6887, error_high_mv = 1.3723, drift_mv = 20.688..31.95 |  |  | ss_rc_low temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 2.0133, error_high_mv = 2.442, drift_mv = 13.685..24.568 |  |  | ff_rc_high temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 0.9696, error_high_mv = 0.3093, drift_mv = 16.002..27.17 |  |  | tt_rc_low temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| trim | DAC, comparator and trim logic | error_low_mv = 0.4102, error_high_mv = 0.2285, drift_mv = 18.01..28.989 |  |  | tt_rc_high temp=27 | printed; its rows hold at the sign-off corners only | 2026-12-21 |
| range_settle | preamplifier, both ranges | Time for pre to come within 1 mV of its final value after range changes either way, also after a power-down cycle and a tenfold overload | at most 5 | 2.5856 us | ss_lowv_cold | met on the schematic | 2026-12-22 |
| range_settle | preamplifier, both ranges | Time for pre to come within 1 mV of its final value after range changes either way, also after a power-down cycle and a tenfold overload | at most 5 | 2.9113 us | ff_lowv_hot | met on the schematic | 2026-12-22 |
| range_settle | preamplifier, both ranges | Time for pre to come within 1 mV of its final value after range changes either way, also after a power-down cycle and a tenfold overload | at most 5 | 2.6128 us | ff_highv_cold | met on the schematic | 2026-12-22 |
| range_settle | preamplifier, both ranges | Time for pre to come within 1 mV of its final value after range changes either way, also after a power-down cycle and a tenfold overload | at most 5 | 2.3237 us | ss_rc_low | met on the schematic | 2026-12-22 |
| range_settle | preamplifier, both ranges | Time for pre to come within 1 mV of its final value after range changes either way, also after a power-down cycle and a tenfold overload | at most 5 | 3.0229 us | ff_rc_high | met on the schematic | 2026-12-22 |
| range_settle | preamplifier, both ranges | Time for pre to come within 1 mV of its final value after range changes either way, also after a power-down cycle and a tenfold overload | at most 5 | 2.366 us | tt_rc_low | met on the schematic | 2026-12-22 |
| range_settle | preamplifier, both ranges | Time for pre to come within 1 mV of its final value after range changes either way, also after a power-down cycle and a tenfold overload | at most 5 | 2.9623 us | tt_rc_high | met on the schematic | 2026-12-22 |
| powerdown | power-down | Supply current in power-down at the typical corner, 500 us after pd rises, from a transient | at most 1 | 0.0026342 uA | ss_lowv_cold | printed; its row holds at tt only | 2026-12-21 |
| powerdown | power-down | Supply current in power-down, 500 us after pd rises, from a transient | at most 10 | 0.0026342 uA | ss_lowv_cold | met on the schematic | 2026-12-21 |
| powerdown | power-down | cmp in power-down, after a decision had set it high | at most 100 | 3.2751e-06 mV | ss_lowv_cold | met on the schematic | 2026-12-21 |
| powerdown | power-down | Supply current in power-down at the typical corner, 500 us after pd rises, from a transient | at most 1 | 1.2538 uA | ff_lowv_hot | printed; its row holds at tt only | 2026-12-21 |
| powerdown | power-down | Supply current in power-down, 500 us after pd rises, from a transient | at most 10 | 1.2538 uA | ff_lowv_hot | met on the schematic | 2026-12-21 |
| powerdown | power-down | cmp in power-down, after a decision had set it high | at most 100 | 0.078437 mV | ff_lowv_hot | met on the schematic | 2026-12-21 |
| powerdown | power-down | Supply current in power-down at the typical corner, 500 us after pd rises, from a transient | at most 1 | 0.0031569 uA | ff_highv_cold | printed; its row holds at tt only | 2026-12-21 |
| powerdown | power-down | Supply current in power-down, 500 us after pd rises, from a transient | at most 10 | 0.0031569 uA | ff_highv_cold | met on the schematic | 2026-12-21 |
| powerdown | power-down | cmp in power-down, after a decision had set it high | at most 100 | 1.6714e-05 mV | ff_highv_cold | met on the schematic | 2026-12-21 |
| powerdown | power-down | Supply current in power-down at the typical corner, 500 us after pd rises, from a transient | at most 1 | 0.0025496 uA | ss_rc_low | printed; its row holds at tt only | 2026-12-21 |
| powerdown | power-down | Supply current in power-down, 500 us after pd rises, from a transient | at most 10 | 0.0025496 uA | ss_rc_low | met on the schematic | 2026-12-21 |
| powerdown | power-down | cmp in power-down, after a decision had set it high | at most 100 | 3.2751e-06 mV | ss_rc_low | met on the schematic | 2026-12-21 |
| powerdown | power-down | Supply current in power-down at the typical corner, 500 us after pd rises, from a transient | at most 1 | 1.5966 uA | ff_rc_high | printed; its row holds at tt only | 2026-12-21 |
| powerdown | power-down | Supply current in power-down, 500 us after pd rises, from a transient | at most 10 | 1.5966 uA | ff_rc_high | met on the schematic | 2026-12-21 |
| powerdown | power-down | cmp in power-down, after a decision had set it high | at most 100 | 0.10503 mV | ff_rc_high | met on the schematic | 2026-12-21 |
| powerdown | power-down | Supply current in power-down at the typical corner, 500 us after pd rises, from a transient | at most 1 | 0.005818 uA | tt_rc_low | printed; its row holds at tt only | 2026-12-21 |
| powerdown | power-down | Supply current in power-down, 500 us after pd rises, from a transient | at most 10 | 0.005818 uA | tt_rc_low | met on the schematic | 2026-12-21 |
| powerdown | power-down | cmp in power-down, after a decision had set it high | at most 100 | 0.00015555 mV | tt_rc_low | met on the schematic | 2026-12-21 |
| powerdown | power-down | Supply current in power-down at the typical corner, 500 us after pd rises, from a transient | at most 1 | 0.0060888 uA | tt_rc_high | printed; its row holds at tt only | 2026-12-21 |
| powerdown | power-down | Supply current in power-down, 500 us after pd rises, from a transient | at most 10 | 0.0060888 uA | tt_rc_high | met on the schematic | 2026-12-21 |
| powerdown | power-down | cmp in power-down, after a decision had set it high | at most 100 | 0.00015555 mV | tt_rc_high | met on the schematic | 2026-12-21 |
