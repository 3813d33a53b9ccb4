# Bias start-up: the kick stayed on at ff, 1.95 V, -40 C

## Cause

`make crossings` ran the noise and power-up benches for the first time, after the beta multiplier grew from 28/1 to 112/4 um devices for its 1/f noise. At the crossing ff_highv_cold (ff, 1.95 V, -40 C, passives typical) the noise bench read 2709 e with 62.5 % of the output noise power below 100 kHz, and 65 % of it from the bias cell. Ranking the generators of its `noise_parts.raw` put the start-up's `xsense` first (55.6 % as 1/f, 7.2 % as channel noise), and its operating point held `kick` at 0.63 V. The start-up had not turned off: `xkick` still pulled `pgate` down, the core ran 4.5 % above its own operating point (startup ratio 1.0445) and the power-up bench missed `release_baseline` (120 us).

`xsense` (7/1 um) was sized to sink a quarter of the core's branch current against the 0.18 uA pull-up at tt. At -40 C the branch current is lowest (it goes as T/R), while the ff pull-up stack at 1.95 V is strongest (about 0.6 uA), and the short `xsense` no longer tracks the 4 um core devices.

## Fix

`xsense` is 56/4 um, at the core's length and W/L 14, so it sinks half the core's current at every corner (1.3 uA at tt). At ff_highv_cold the startup ratio is 1.0002 on every ramp and 1.000005 on release, `kick` sits at 0 V, and the noise bench reads 1698 e with 6.4 % below 100 kHz (`signoff sim crossings/lagless.toml BENCH --corner ff_highv_cold --samples 0`, schematic bias and shaper, extracted core and DAC). The larger device only loads `ngate`, which the core's 4,000 um2 already hold.
