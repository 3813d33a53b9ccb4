# Gain ratio of the two ranges

## Cause

With Rf2 at 102.4 um (33.6 kohm on the schematic) and Cf2 as three 10 um MIM units, the ratio of the ranges' gains fell with Cd and was lowest at ff_hot. The ratio is the shaper peak at `out` per charge in the high range over that in the low range, for half-scale 1 ns pulses (27.5 and 110 fC). The high range loses more of its charge to Cd through the loop's finite gain, and the loop gain is lowest at ff_hot (69.7 dB against 74.7 dB at tt, `loop` bench). At Cd 30 pF and ff_hot the ratio was 3.812, 0.012 above the 3.8 floor of the planned row.

The figures come from `signoff sim signoff/lagless.toml gain_ratio --corner CORNER --at cd=10p,20p,30p` on the extracted preamplifier core and DAC (the other cells as schematics), with the design of 97fe96a and the bench of a0db92a. A run with a largest step of 0.05 ns in place of 0.5 ns gave 3.9025 against 3.8996 at tt and 20 pF.

## Fix

Rf2 is 98 um long (32.2 kohm, 4.3 % lower) and each Cf2 unit is 10.22 um a side (0.645 pF in all, 4.4 % more), so Rf2 Cf2 stays at 20.8 ns on the schematic. In the layout the four Rf2 segments are 24.5 um long and the three units keep a 2 um gap, with the last one still ending under Cf's right edge, where the strap to the feedback switch lands. The three DAC reference copies in the bias cell are 8.15 um wide instead of 7.8 um, so the DAC step in the low range follows the lower feedback resistance. Those three copies were later replaced by one short device of the same current, because they kicked the bias core at each change of range (`range-change-bias-kick.md`).

| Corner | Cd | Before | After |
|---|---|---|---|
| tt | 10 pF | 3.926 | 4.057 |
| tt | 20 pF | 3.900 | 4.032 |
| tt | 30 pF | 3.870 | 4.002 |
| ss_cold | 10 pF | 3.931 | 4.061 |
| ss_cold | 20 pF | 3.905 | 4.037 |
| ss_cold | 30 pF | 3.877 | 4.008 |
| ff_hot | 10 pF | 3.893 | 4.025 |
| ff_hot | 20 pF | 3.854 | 3.985 |
| ff_hot | 30 pF | 3.812 | 3.941 |

The ratio now lies between 3.941 and 4.061, with 0.14 of margin to either end of 3.8 to 4.2. The high range's peaks did not move (10.58 mV at tt and 20 pF).

The shift of `pre` between the ranges (`range_shift`, `signoff sim signoff/lagless.toml headroom`, same netlists) was 2.106, 1.845 and 2.925 mV at tt, ss_cold and ff_hot before, and is 2.081, 1.838 and 2.916 mV after. The low range's saturation margin stayed at 59.2, 42.6 and 79.2 mV. The loop's phase margin in the low range at tt moved from 83.8 to 84.1 degrees at Cd 10 pF and from 76.3 to 76.9 degrees at Cd 30 pF, and `range_settle` at tt from 2.080 to 2.072 us. `signoff run signoff/preamp.toml` passes with the new core.

## Rf2 at its old length

A scratch copy with the new Cf2 units and DAC copies but Rf2 left at 102.4 um (schematic and layout, LVS matched) was run through the same benches. The ratio lay between 3.872 (ff_hot, 30 pF) and 3.986 (ss_cold, 10 pF), inside 3.8 to 4.2 at every corner and Cd, and `range_shift` rose to 5.20 mV at tt and 7.34 mV at ff_hot, under its 12 mV. Neither row catches that slip, so Rf2 and Cf2 must be changed together. Its sign is a ratio about 0.07 below the centred design's at every corner and Cd.
