# Shaper: phase margin of the two-stage amplifier

## Cause

The first two-stage amplifier had a 4 pF Miller capacitor and, in a second try, 6 pF with a 6 pF capacitor at `out` to narrow the noise band. `shaper_loop` gave 47 and 40 degrees at tt. The network loads the amplifier output through `xc1`, which is almost a short above a few MHz, and its positive path (`xc1`, `mid`, `xr2`) cuts the loop gain near the filter's band. A slow amplifier therefore crosses over at 6 to 8 MHz, where the network still turns the phase.

## Fix

We raised the amplifier's bandwidth instead: 2 pF Miller capacitor, a 400 um input pair in moderate inversion, and a resistor in series with the Miller capacitor for a left-half-plane zero. The second stage's noise band is now held by an RC low-pass behind the loop (`xro` and `xcf`), so the amplifier's output carries no capacitor of its own. The RC still loads the amplifier through `xro`: with 1 kohm and 4 pF it took the margin at ff_hot from 52.4 to 51.6 degrees, and a 0.5 kohm and 8 pF filter with the old output capacitor gave 45.4 degrees. With the network's resistors 10 % lower the margin at ff_hot fell to 48 to 49 degrees, and a 1.8 kohm zero resistor (1 kohm before) brought it back. With the RC in place the zero resistor's noise at tt fell from 800 to about 220 e, so it could grow.

`shaper_loop` opens the loop at `fb` and injects its second current at the amplifier's output (net `amp`), ahead of `xro`. The loop gain is taken from the two-port at `fb` and `amp`, whose path back to `fb` is passive. Its stand-in bias differs from the channel's, so it did not show the ff_hot failure of the 10/4 um mirror at 60 uA (doc/notes/shaper-mirror-headroom.md).

| Corner | Phase margin (deg) | Crossover (MHz) | DC loop gain (dB) |
|---|---|---|---|
| tt | 61.5 | 18.3 | 41.0 |
| ss_cold | 60.2 | 13.8 | 39.6 |
| ff_hot | 59.0 | 22.0 | 42.3 |

The figures come from schematic simulations: scratch decks of the shaper while it was being changed, and `signoff sim signoff/lagless.toml shaper_loop --corner CORNER` for the table.
