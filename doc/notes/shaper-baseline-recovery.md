# Shaper: baseline recovery after an overload

## Cause

The CR returns its signal current to `base` through `xrcr`. After a 1 ns pulse of ten times full scale (570 fC) a small net charge stays on the baseline filter and leaks away at its time constant. The first filter of the two-stage shaper was 16 kohm and 100 pF, but the diode behind it adds its own 15 kohm at 10 uA, so the filter sat at 51 kHz instead of 100 kHz. `shaper_overload` then read `out` 2.3 % of full scale off its baseline 2 us after the overload at tt, about as much as the first cut's 3.4 %.

## Fix

The diode now carries 30 uA (24/8 um, 5 kohm), the resistor is 1 kohm and the capacitor about 250 pF, which puts the filter at about 106 kHz and keeps `base` stiff in the shaper's band.

| Corner | `out` off baseline at 2 us (% of full scale) | Full scale at `out` (mV) |
|---|---|---|
| tt | 0.97 | 20.6 |
| ss_cold | 1.49 | 18.0 |
| ff_hot | 0.65 | 25.0 |

ss_cold still misses the 1 % row. Note that the wider filter passes more of the bias cell's noise, which enters through the baseline leg's mirror, so the ENC at tt rose from 2553 to 2618 e with this change.

The figures come from schematic simulations: scratch decks while the filter was being chosen, and `signoff sim signoff/lagless.toml shaper_overload --corner CORNER` for the table.
