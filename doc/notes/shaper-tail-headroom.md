# Shaper: tail source near the triode edge at ss_cold

## Cause

The shaper's PMOS mirror (`xmb2`, `xmt`, `xml`, `xmbl`, all 2 um long) ran at 2.5 uA/um. At ss, 1.7 V, -40 C the tail node sits at about 1.44 V, so `xmt` had 0.26 V across it and only 14 mV above its saturation voltage (`signoff sim signoff/lagless.toml headroom --corner ss_cold`, once the headroom bench probed the shaper's devices). The pair's common source follows `plus` and `sense`, which a full-scale pulse moves by about 21 mV, so the tail left saturation on every large pulse at that corner.

## Fix

Every device of the PMOS mirror was first made twice as wide at the same length and current (1.25 uA/um), which lowers their overdrive by about a third. The same bench then gave 79 mV for the tail at ss_cold. `make crossings` then found the crossing of slow devices with low resistors (ss, 1.7 V, -40 C, res and cap low), where the bias currents run high: the tail had 0.219 V across it against a saturation voltage of 0.206 V, 12.5 mV of margin, and 50.0 mV at ss, 1.7 V, -40 C with typical passives.

The mirror is now four times its first width (0.625 uA/um, `xmt` 192/2 um). `signoff sim crossings/lagless.toml headroom --corner ss_rc_low --samples 0` gives 66 mV for the tail, and `signoff sim signoff/lagless.toml headroom` gives 325, 126 and 98 mV for the shaper's worst device at tt, ss_cold and ff_hot (at ff_hot the input pair's sense side). The row `shaper_saturation_margin` holds the shaper's amplifier and baseline devices to 50 mV at idle, which leaves 20 mV once the full-scale swing has moved their nodes. With the first step the noise bench gave 2024 e at tt (2012 e before) and `shaper_loop` 109.0 degrees at ss_cold (107.7 before). With the second, `shaper_loop`, `shaper_pulse` and `shaper_overload` at tt give 115.9 degrees, 0.49 % and 0.49 %FS.
