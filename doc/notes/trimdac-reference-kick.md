# Trim DAC reference kick at a code change

## Cause

Every unit's gate hangs on `iref`, which the sixteen reference units hold with a gm of only about 20 uS at 27 C, while the gates of the 47 active units add up to roughly 15 pF. When the code changes, the steered units' drains swing by the 0.2 V between `iout` and `dump`, and the switch gates swing by the full supply. Both can couple into `iref` through the cascodes and the switches. On the extracted layout at ss_cold, `iref` dipped by 1.4 mV at the code change from 15 to 16, was still 0.74 mV low 200 ns later and 0.16 mV low after 1 us. In weak inversion 0.74 mV is near 3 percent of the current. These values of `iref` come from a scratch copy of the DNL bench that also measured `v(iref)` around that code change.

The DNL bench showed it first. Holding each code for 1 us gave a worst DNL of 0.090 LSB at ss_cold, against 0.019 LSB with 2 us and 0.0016 LSB with 4 us (`signoff sim signoff/trimdac.toml trimdac_dnl --corner ss_cold --at period=1u`, then `period=4u`, extracted netlist).

## Fix

The DNL bench holds each code for 2 us and averages the last quarter of it, so its figure is the static DNL to within about 0.02 LSB. The cell itself is unchanged. The trim search decides each bit a few hundred ns after setting it, so its decision can still see part of this tail. A capacitor from `iref` to vss or a dump node held near the voltage of `in` would cut the kick, and remains to be weighed against the power-up settling in the note on reference settling.
