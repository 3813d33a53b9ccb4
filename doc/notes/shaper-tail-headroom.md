# Shaper: tail source near the triode edge at ss_cold

## Cause

The shaper's PMOS mirror (`xmb2`, `xmt`, `xml`, `xmbl`, all 2 um long) ran at 2.5 uA/um. At ss, 1.7 V, -40 C the tail node sits at about 1.44 V, so `xmt` had 0.26 V across it and only 14 mV above its saturation voltage (`signoff sim signoff/lagless.toml headroom --corner ss_cold`, once the headroom bench probed the shaper's devices). The pair's common source follows `plus` and `sense`, which a full-scale pulse moves by about 21 mV, so the tail left saturation on every large pulse at that corner.

## Fix

Every device of the PMOS mirror is twice as wide at the same length and current (1.25 uA/um), which lowers their overdrive by about a third. The same bench then gave 79 mV for the tail at ss_cold (its worst shaper device). The row `shaper_saturation_margin` holds the shaper's amplifier and baseline devices to 50 mV at idle, which leaves 20 mV once the full-scale swing has moved their nodes. At tt the noise bench gave 2024 e (2012 e before) and `shaper_loop` at ss_cold 109.0 degrees (107.7 before).
