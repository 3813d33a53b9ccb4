# Shaper: phase margin of the two-stage amplifier

## Cause

The first two-stage amplifier had a 4 pF Miller capacitor and, in a second try, 6 pF with a 6 pF capacitor at `out` to narrow the noise band. `shaper_loop` gave 47 and 40 degrees at tt. The network loads the amplifier output through `xc1`, which is almost a short above a few MHz, and its positive path (`xc1`, `mid`, `xr2`) cuts the loop gain near the filter's band. A slow amplifier therefore crosses over at 6 to 8 MHz, where the network still turns the phase.

## Fix

We raised the amplifier's bandwidth instead: 2 pF Miller capacitor, a 400 um input pair in moderate inversion, and a resistor in series with the Miller capacitor for a left-half-plane zero. The second stage's noise band is now held by an RC low-pass behind the loop (`xro` and `xcf`), so the amplifier's output carries no capacitor of its own. The RC still loads the amplifier through `xro`: with 1 kohm and 4 pF it took the margin at ff_hot from 52.4 to 51.6 degrees, and a 0.5 kohm and 8 pF filter with the old output capacitor gave 45.4 degrees. With the network's resistors 10 % lower the margin at ff_hot fell to 48 to 49 degrees, and a 1.8 kohm zero resistor (1 kohm before) brought it back. With the RC in place the zero resistor's noise at tt fell from 800 to about 220 e, so it could grow.

## The bench itself

The figures above came from a `shaper_loop` that opened the loop at the inverting gate only. The Sallen-Key also feeds back through `xc1`, `xr2` and the non-inverting gate, and that path stayed closed inside what the bench took as passive, so its 52 to 62 degrees were no phase margin. The shaper now brings the amplifier's output (`drive`) and the network's side of it (`sense`) out as two ports, which the channel ties together. `shaper_loop` runs in the channel with the corner's own bias and opens the loop there with a series voltage and a shunt current (the double injection of `benches/loop.sp`), so both feedback paths are broken. The feedback resistor that served the old bench (58 ohm from the output to `fb`) was removed.

Measured that way, the loop's phase falls to about -105 degrees near 1.5 MHz and then rises again, through the Miller zero and the network's positive path, before it crosses over near 100 to 130 MHz. The margin is the distance from -180 degrees on either side. The loop gain falls to -9 dB by 1 GHz with the phase still short of 180 degrees. A scratch run of the closed loop's output impedance showed no resonance, only a broad rise to about 280 ohm near 80 to 100 MHz, where the loop gain dips.

| Corner | Phase margin (deg) | Crossover (MHz) | DC loop gain (dB) |
|---|---|---|---|
| tt | 114.1 | 117 | 66.7 |
| ss_cold | 107.7 | 98 | 68.0 |
| ff_hot | 113.5 | 132 | 64.6 |

The table comes from `signoff sim signoff/lagless.toml shaper_loop --corner CORNER` (schematic shaper, extracted preamplifier core and DAC). The sizes above were chosen against the old bench's figure, so they are conservative.
