# Load margin at the slow, cold corner with low passives

## Cause

`make crossings` ran the headroom bench at ss, 1.7 V, -40 C with res and cap low, and the load device `xmp4` kept only 15.7 mV above Vdsat at idle, against the 20 mV of the `saturation_margin` row. The 15 kohm resistor `xr3` sets the load cascode's gate below the load's, so it sets how the 0.3 V under the supply is shared between `xmp4` and `xmp5`. With the resistor 14 % low and the slow devices' larger Vgs, the share left to `xmp4` fell below the row.

## Fix

`xr3` is now 18 kohm, which moves about 30 mV from the load cascode to the load. At the same crossing the smallest margin is 32.2 mV, and over the seven crossings it is 32.2 to 81.8 mV (`signoff sim crossings/lagless.toml headroom --corner CORNER --samples 0`). At the three sign-off corners it is 59.6 mV (tt), 43.0 mV (ss_cold) and 79.5 mV (ff_hot), and the loop's phase margin at Cd 30 pF moved by less than a degree (75.8 deg at ss_cold, 77.2 deg at ff_hot). The case stays as a row: the crossing configuration `crossings/lagless.toml` judges `saturation_margin` at that corner whenever `make crossings` runs.
