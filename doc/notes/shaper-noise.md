# Shaper: its own share of the output noise

## Design

The first cut's shaper gave 78 % of the output noise power at tt (2809 of 3174 e). Two things worked together against it. Its amplifier lost a third of the signal, since a loop gain of 17 and the feedthrough through `xc1` left `out` at 41 nV per electron where the network alone gives about 60. Its sources were also large: the NMOS mirror had a higher gm than the input pair, `xr2` sat on 1.7 pF, the 200 ohm feedback resistor saw the amplifier's whole bandwidth, and the baseline diode and bias mirrors were small devices with strong 1/f noise.

The present shaper cuts each of these:
- the two-stage amplifier brings `out` to 58 nV per electron at tt;
- the network is 2.5 times lower in impedance, with `xc2` at 4.25 pF;
- the mirror is 10/4 um, with a third of the input pair's gm;
- the feedback resistor is 58 ohm;
- the baseline diode (24/8 um) and the bias mirrors (4/8 um) are large, so their 1/f noise no longer leads.

| Source at tt | First cut (e rms) | Now (e rms) |
|---|---|---|
| First-stage mirror, xm3 and xm4 | 1676 | 1064 |
| Input pair, xm1 and xm2 | 1050 | 883 |
| Output stage, xm5 and its load xml | | 853 |
| Zero resistor xrz | | 792 |
| xr2 | 1196 | 665 |
| xrcr, xr1 and the feedback resistor | 839 | 438 |
| Baseline leg and bias mirrors | 1286 | 456 |
| Tail source xmt | 239 | 252 |
| Shaper, all sources | 2809 | 2050 |
| Channel ENC | 3174 | 2591 |

The shaper still gives 56 to 67 % of the output power over the corners (row `shaper_noise_share`, at most 50 %), and the ENC at tt is 2591 e against the stretch goal of 2500 e. Most of what is left lies above 100 MHz (xm5, xml, xrz) or sits in the first stage. A larger output or Miller capacitor narrows that band, and a smaller zero resistor removes its noise, but each took the phase margin at ff_hot to 50.5 degrees or less (doc/notes/shaper-loop-margin.md). The bias cell's own sources reach `out` at about 770 e at tt (about 520 e in the first cut) and count outside the shaper's share. They rose when the baseline filter was widened for the overload row, because they enter the baseline through its current leg (doc/notes/shaper-baseline-recovery.md).

The figures come from schematic simulations: `signoff sim signoff/lagless.toml noise --corner CORNER`, with the sources ranked from the bench's `noise_parts.raw` in a scratch script.
