# Shaper: its own share of the output noise

## Design

The first cut's shaper gave 78 % of the output noise power at tt (2809 of 3174 e). Its amplifier lost a third of the signal, and its sources were large: the NMOS mirror had a higher gm than the input pair, `xr2` sat on 1.7 pF, the feedback resistor saw the amplifier's whole bandwidth, and the baseline diode and bias mirrors had strong 1/f noise.

The present shaper cuts each of these:
- the two-stage amplifier brings `out` to about 60 nV per electron at tt;
- the network is 2.5 times lower in impedance than the first cut, with `xc2` at 4.25 pF;
- the mirror is long (15/4 um) and the input pair runs at 60 uA a side;
- the baseline diode (24/8 um) and the bias mirrors (4/8 um) are large, so their 1/f noise no longer leads;
- an RC low-pass (`xro`, 1 kohm, and `xcf`, 4 pF, with the 2 pF load) follows the amplifier outside its loop.

The RC does most of the work. Before it, half of the shaper's noise power at tt lay above 30 MHz, from the output stage (xm5, xml), the zero resistor (xrz) and the first stage above the shaper's band. A capacitor on the amplifier's output narrows that band too, but it took the phase margin under 50 degrees (doc/notes/shaper-loop-margin.md). Behind `xro` the capacitor is outside the loop, and the amplifier's own 2 pF output capacitor could go. The RC adds its own kT/C at `out` and delays the peak (57.5 instead of 50.8 ns at tt on `shaper_pulse` with 4 pF), so the network's resistors are 10 % lower than before. With the high band filtered, the zero resistor could grow to 1.8 kohm for phase margin, and the current moved from the second stage (now 200 uA) to the first (120 uA).

| Corner | ENC (e) | Shaper (e) | Shaper share (%) | Peak (nV/e) |
|---|---|---|---|---|
| tt | 2018 | 1320 | 42.8 | 58.8 |
| ss_cold | 1877 | 1316 | 49.1 | 51.9 |
| ff_hot | 2215 | 1343 | 36.8 | 69.7 |

The rows `shaper_noise_share` (at most 50 %) and `enc_typical` (at most 2500 e at tt) are met. At ff_hot the sources that remain are led by `xr2` (609 e), the mirror's output device xm4 (526 e), the input pair (462 and 443 e) and `xro` (413 e).

The current taken from the second stage went to the first, so the channel draws 1.453 mA at tt as before. Supply rejection at `out` at 1 MHz fell from 42.8, 37.2 and 57.9 dB to 39.0, 35.3 and 44.9 dB at tt, ss_cold and ff_hot (`signoff sim signoff/lagless.toml supply --corner CORNER`).

## Attempts

Each attempt is a schematic simulation with the drawn preamplifier core and DAC. Scratch decks are the noise, pulse, loop and overload benches' own run folders with the shaper swapped. The loop runs inject at the amplifier's output (doc/notes/shaper-loop-margin.md). Corners not listed were not run for that attempt.

| Output filter | Amplifier and network | Baseline (pF) | ENC, share | Phase margin tt / ss_cold / ff_hot (deg) | Peak at tt, `shaper_pulse` (ns) |
|---|---|---|---|---|---|
| none | before this round | 250 | tt 2613 e, 62.7 %; ss_cold 2471 e, 67.3 %; ff_hot 2734 e, 55.9 % | 54.7 / 54.2 / 52.4 | 50.8 |
| 1 kohm, 4 pF | output capacitor kept | 250 | tt 2184 e, 47.4 % | ff_hot 49.2 | |
| 0.5 kohm, 8 pF | output capacitor kept | 250 | | ff_hot 45.4 | |
| 1 kohm, 4 pF | no output capacitor | 250 | tt 2184 e, 47.3 %; ss_cold 2065 e, 53.6 % | 53.7 / 52.9 / 51.6 | 57.5 |
| 1 kohm, 2 pF | no output capacitor | 250 | tt 2243 e, 50.3 % | 55.3 / 54.7 / 53.1 | 55.2 |
| 1 kohm, 2 pF | network resistors 7 % lower | 250 | ss_cold 2081 e, 55.2 % | 53.5 / 53.0 / | 53.4 |
| 1 kohm, 4 pF | network resistors 12 % lower | 250 | | 50.7 / 50.1 / | 54.3 |
| 1 kohm, 4 pF | first stage 100 uA, second stage 200 uA | 125 | ss_cold 2055 e, 48.9 % | 54.7 / 53.8 / 51.1 | |
| 0.7 kohm, 4 pF | 100 uA and 200 uA, `xc0` 30 % smaller | 500 | ss_cold 2179 e, 58.5 % (peak 43 nV/e) | 53.8 / 53.1 / 50.4 | 52.3 |
| 1 kohm, 4 pF | 100 uA and 200 uA, network resistors 10 % lower | 500 | | 51.8 / 51.1 / 48.4 | 53.9 |
| 1 kohm, 3 pF | same | 500 | | 52.6 / 51.9 / 49.0 | 52.8 |
| 1 kohm, 3 pF | same, zero resistor 1.8 kohm | 500 | tt 2060 e, 45.1 %; ss_cold 1925 e, 51.6 % | 58.8 / 57.9 / 54.5 | 52.6 |
| 1 kohm, 3 pF | same, first stage 120 uA | 500 | tt 2018 e, 43.0 %; ss_cold 1872 e, 49.2 %; ff_hot 3719 e, 51.6 % | 62.6 / 61.6 / 53.7 | 51.8 |
| 1 kohm, 3 pF | same, mirror 15/4 um | 500 | ss_cold 1902 e, 50.6 %; ff_hot 2235 e, 38.0 % | 62.3 / 61.2 / 59.8 | 51.6 |
| 1 kohm, 4 pF | same (the cell) | 500 | see the table above | 61.5 / 60.2 / 59.0 | 52.7 |

Note that a smaller `xc0` shortens the peak but costs signal, so the peak is set by the network's resistors instead. The run with the first stage at 120 uA and the 10/4 um mirror put the input device into triode at ff_hot (doc/notes/shaper-mirror-headroom.md).

The figures in the first table come from `signoff sim signoff/lagless.toml noise --corner CORNER`, with the sources ranked from the bench's `noise_parts.raw` in a scratch script.
