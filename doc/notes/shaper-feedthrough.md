# Shaper: edge feedthrough in the Sallen-Key

## Design

The shaper is one network: the CR (`xc0`, `xr1` with follower B, `xrcr` to `base`) and a unity-gain Sallen-Key (`xc1` from `mid` to `out`, `xr2` and `xc2` to `plus`) around a two-stage amplifier. Its impedances are 2.5 times lower than in the first cut (C2 4.25 pF, C1 10.8 pF), which cuts the network's kT/C noise by the same factor. `xr1` is kept high and `xr2` low, at the same time constants, because the edge current through `xr1` is what lands on `xc1`.

## Cause

When the preamplifier's edge reaches `hp`, `mid` and `out` have not moved yet, so the whole current through `xr1` flows through `xc1` into `out`, and the amplifier must sink it. `out` then leads the filter's own node (`plus`) by that current times the closed-loop output impedance. In the first cut a single-stage amplifier of 2 mS gave a lead of 21 % of the peak (17 % at 20 ns), and the low loop gain (17) left `out` 15 % short of `plus` at the peak.

We swept the network with a behavioural amplifier in scratch decks. The lead goes as the impedance scaling over the output transconductance: at 6 times lower impedance a single stage needs about 40 mS for 5 %, far beyond the shaper's 0.3 mA. A two-stage amplifier lowers the closed-loop output impedance by its loop gain at the signal frequencies.

## Fix

The amplifier is now a PMOS input pair (40 uA a side) on a long NMOS mirror, followed by an NMOS common-source stage of 240 uA, Miller-compensated with 2 pF and a 1 kohm zero resistor. The feedthrough row reads the lead of `out` over `plus` in the direction of the main lobe, from the pulse to the peak, over the peak. The amplifier's own lag reads negative and is not counted.

| Corner | Lead of `out` over `plus` (% of peak) | Peak (ns) |
|---|---|---|
| tt | 7.1 | 50.7 |
| ss_cold | 7.9 | 62.7 |
| ff_hot | 6.7 | 42.0 |

The row's limit of 5 % is not met.

We also tried an RC pole ahead of the network (2 kohm and 2 pF between `inp` and `xc0`), with the network's time constants cut by a quarter to keep the 50 ns peak. With a 200 uA second stage it took the lead from 7.9 to 4.4 % at tt and from 8.9 to 4.9 % at ss_cold, but left ff_hot at 6.7 %, and the shorter network brought its poles up to the amplifier's crossover. `shaper_loop` gave 47.5 degrees at ff_hot, and a larger zero resistor that restored 52 degrees at tt left ff_hot at 49.5 degrees and raised the ENC at tt from 2618 to 2707 e. The pole is therefore not in the cell. A larger `xr1` against a smaller `xr2`, or more current in the second stage, each take the lead down further, and the current has to be saved elsewhere in the channel.

The figures come from schematic simulations: scratch decks of the shaper with its neighbours while it was being changed, and `signoff sim signoff/lagless.toml shaper_pulse --corner CORNER` for the table.
