# Shaper: edge feedthrough in the Sallen-Key

## Design

The shaper is one network: the CR (`xc0`, `xr1` with follower B, `xrcr` to `base`) and a unity-gain Sallen-Key (`xc1` from `mid` to the amplifier's output, net `sense`, `xr2` and `xc2` to `plus`) around a two-stage amplifier, followed by an RC to `out`. Its impedances are 2.5 times lower than in the first cut (C2 4.25 pF, C1 10.8 pF), which cuts the network's kT/C noise by the same factor. `xr1` is kept high and `xr2` low, at the same time constants, because the edge current through `xr1` is what lands on `xc1`.

## Cause

When the preamplifier's edge reaches `hp`, `mid` and `amp` have not moved yet, so the whole current through `xr1` flows through `xc1` into the amplifier's output, and the amplifier must sink it. `amp` then leads the filter's own node (`plus`) by that current times the closed-loop output impedance. In the first cut a single-stage amplifier of 2 mS gave a lead of 21 % of the peak (17 % at 20 ns), and the low loop gain (17) left `out` 15 % short of `plus` at the peak.

We swept the network with a behavioural amplifier in scratch decks. The lead goes as the impedance scaling over the output transconductance: at 6 times lower impedance a single stage needs about 40 mS for 5 %, far beyond the shaper's 0.3 mA. A two-stage amplifier lowers the closed-loop output impedance by its loop gain at the signal frequencies.

## Fix

The amplifier is a PMOS input pair (60 uA a side) on a long NMOS mirror, followed by an NMOS common-source stage of 200 uA, Miller-compensated with 2 pF and a 1.8 kohm zero resistor. An RC low-pass (`xro`, 1 kohm, and `xcf`, 4 pF, with the 2 pF load) follows it outside the loop, so the edge that the amplifier passes to its own output reaches `out` filtered. The feedthrough row reads the lead of `out` over `plus` in the direction of the main lobe, from the pulse to the peak, over the peak. The amplifier's own lag reads negative and is not counted.

| Corner | Lead of `out` over `plus` (% of peak) | Peak (ns) |
|---|---|---|
| tt | 4.5 | 52.7 |
| ss_cold | 4.6 | 64.6 |
| ff_hot | 8.1 | 43.5 |

The row's limit of 5 % is met at tt and ss_cold and missed at ff_hot, where the largest lead is no longer at the edge. A scratch copy of the bench at ff_hot that also saved `amp` gave these points (mV from baseline, in the lobe's direction):

| Time after the pulse (ns) | `amp` | `plus` | `out` |
|---|---|---|---|
| 2 | 0.70 | 0.07 | 0.09 |
| 10 | 1.52 | 2.19 | 0.88 |
| 35.8 (peak of `plus`) | | 11.99 | |
| 38.3 (peak of `amp`) | 12.50 | | |
| 43.5 (peak of `out`) | 12.11 | 11.14 | 12.02 |

The RC takes the edge that `amp` passes (0.63 mV over `plus` 2 ns after the pulse, 5 % of the peak) down to 0.03 mV at `out`. The lead that the row reads comes at the peak of `out` instead, 7.7 ns after the peak of `plus` (2.5 ns of it in the amplifier and 5.2 ns in the RC), where `plus` is already falling. A larger output filter raises this figure (7.6 % with 3 pF, 8.1 % with 4 pF at ff_hot) while it lowers the noise, and we kept the 4 pF filter because the noise share at ss_cold needs it.

## Attempts

| Shaper | Lead at tt / ss_cold / ff_hot (%) |
|---|---|
| Before this round, with the drawn core | 7.5 at tt |
| Output filter 1 kohm and 4 pF, no output capacitor | 6.1 at tt |
| Output filter 1 kohm and 2 pF, no output capacitor | 4.7 at tt |
| Same, network resistors 7 % lower | 5.1 at tt |
| Output filter 1 kohm and 4 pF, network resistors 12 % lower | 6.9 at tt |
| Output filter 1 kohm and 3 pF, 120 uA first stage, 10/4 um mirror | 4.5 / 4.2 / 43 (input device in triode) |
| Same with the 15/4 um mirror | 3.9 / 3.9 / 7.6 |
| Output filter 4 pF (the cell) | 4.5 / 4.6 / 8.1 |

Earlier, an RC pole ahead of the network (2 kohm and 2 pF between `inp` and `xc0`), with the network's time constants cut by a quarter, took the lead from 7.9 to 4.4 % at tt and from 8.9 to 4.9 % at ss_cold, but left ff_hot at 6.7 % and the phase margin at ff_hot at 47.5 degrees.

## Window of the measurement

The bench first took the largest lead from the pulse to the peak of `out`. Once the RC follows the amplifier, `out` peaks about 9 ns after `plus`, and after the peak of `plus` the falling `plus` turns that delay into a false lead: the 8.1 % at ff_hot in the table above is of that kind. The bench now stops at the peak of `plus`, up to which a lag of the amplifier or the RC reads negative, as intended. The lead of `out` at the edge is then 0.50 % at tt, 0.67 % at ss_cold and 0.35 % at ff_hot (`signoff sim signoff/lagless.toml shaper_pulse --corner CORNER`), and the row is met. At the amplifier's own output the edge lead is still about 5 % of the peak, which the RC removes before `out`.

The figures come from schematic simulations: scratch decks built on the bench's run folders while the shaper was being changed, and `signoff sim signoff/lagless.toml shaper_pulse --corner CORNER` for the table and the last two rows of the attempts.
