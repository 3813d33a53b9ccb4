# Bias: output copies of a longer diode

## Cause

The beta multiplier's PMOS pair went from 6/4 to 24/16 um at the same W/L, for its 1/f noise. Its output copies were left at L = 4 um, and a copy shorter than its diode carries more current: at tt `ipre` and `ishp` rose from 10.04 and 10.02 uA to 10.45 and 10.43 uA, and `idac` from 0.722 to 0.751 uA (operating point of the noise bench's channel in a scratch deck). Narrower copies restored tt, but the ratio then moved with the corner, and the start-up bench's `ipre` read 6.67 uA at ss_cold and 14.79 uA at ff_hot, against 7.07 and 14.29 uA before.

Copies of xp2's own length and fingers (90.6/16 um) held the ratio at every corner, but they tripled the gate on `pgate` (about 2,900 um2 more), and `pre` settled later after power-up: the power-up bench's `pre_ready_us` read 11.1, 11.6 and 10.6 us from the start of the ramp at tt, ss_cold and ff_hot, against 8.4 us at tt for the previous cells and the 10 us that the trim procedure waits.

## Fix

The ratio follows the finger width more than the length. `xpre` and `xshp` are 48 um in eight 6 um fingers, as in xp2, at L = 8.48 and 8.46 um, which sets 10.04 and 10.02 uA at tt. They carry 7.14 uA at ss_cold and 14.15 uA at ff_hot (1.1 % above and 1.0 % below the previous cells), and within 0.1 % of the previous cells at 27 C on the slow and fast models. `pre` is ready 7.5 us after the start of the ramp at tt and 7.8 us at ss_cold.

`xdac` stays at L = 18 um, and its width goes from 7.8 to 7.49 um for 0.723 uA at tt. The three low-range copies `xdac1` to `xdac3` are scaled by the same factor, so the low range's DAC current moves by 0.2 % (2.887 against 2.880 uA at tt). `idac` is within 0.3 % of the previous cells at 27 C on the slow and fast models, where the trim runs, and 5.4 % lower at ss_cold and 3.6 % higher at ff_hot.

The currents are from the operating point of the noise bench's channel at each corner in a scratch deck (schematic bias and shaper, extracted core and DAC), the start-up figures from `signoff sim signoff/lagless.toml startup --corner CORNER`, and the settling of `pre` from `signoff sim signoff/lagless.toml powerup --corner CORNER`.
