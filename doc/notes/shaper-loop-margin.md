# Shaper: phase margin of the two-stage amplifier

## Cause

The first two-stage amplifier had a 4 pF Miller capacitor and, in a second try, 6 pF with a 6 pF capacitor at `out` to narrow the noise band. `shaper_loop` gave 47 and 40 degrees at tt. The network loads `out` through `xc1`, which is almost a short above a few MHz, and its positive path (`xc1`, `mid`, `xr2`) cuts the loop gain near the filter's band. A slow amplifier therefore crosses over at 6 to 8 MHz, where the network still turns the phase.

## Fix

We raised the amplifier's bandwidth instead: 2 pF Miller capacitor, a 400 um input pair in moderate inversion (0.7 mS at 40 uA), and a 1 kohm resistor in series with the Miller capacitor for a left-half-plane zero. The second stage runs at 240 uA. A 2 pF capacitor at `out` holds the second stage's noise band. The margin is now 54.7 degrees at tt, 54.2 at ss_cold and 52.4 at ff_hot, with crossover at 10.8 to 17.1 MHz. A larger output capacitor or Miller capacitor would lower the noise but takes the margin under 50 degrees, and a 0.7 kohm zero resistor left ff_hot at 50.5 degrees.

The figures come from schematic simulations: scratch decks of the shaper while it was being changed, and `signoff sim signoff/lagless.toml shaper_loop --corner CORNER` for the final values.
