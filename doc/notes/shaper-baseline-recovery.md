# Shaper: baseline recovery after an overload

## Design

The CR returns its signal current to `base` through `xrcr`. `base` is a 30 uA diode (24/8 um, about 5 kohm) behind a 1 kohm resistor, with about 500 pF of MOS capacitance (`xcb`, 56 000 um2) on `base`.

## Cause

After a 1 ns pulse of ten times full scale (570 fC) the preamplifier's follower B clips near ground for about 100 ns. The network first pulls charge out of `base` (5 mV at ss_cold) and then returns it, and what is left decays through the diode. At 2 us `out` follows `base` to within 0.02 mV, so the amplifier adds nothing. The first filter of the two-stage shaper (16 kohm, 100 pF) sat at 51 kHz and left `out` 2.3 % of full scale off at tt. With 1 kohm and 250 pF it read 0.97 % at tt and 1.49 % at ss_cold, and 1.58 % at ss_cold once the drawn preamplifier core was in the bench.

## Fix

The residue at 2 us is the tail of that charge dipole, and it does not fall steadily as the capacitor shrinks: 83 pF left less than 125 or 250 pF (attempts below). Doubling the capacitor to about 500 pF brought ss_cold under 1 %, at twice the area.

| Corner | `out` off baseline at 2 us (% of full scale) | Full scale at `out` (mV) |
|---|---|---|
| tt | 0.49 | 21.1 |
| ss_cold | 0.74 | 18.7 |
| ff_hot | 0.33 | 25.1 |

## Attempts

All at ss_cold, with scratch decks from the bench's run folder (schematic, drawn core).

| Baseline capacitor | Amplifier | `out` off baseline (% of full scale) |
|---|---|---|
| 250 pF | 80 uA and 240 uA, no output filter | 1.58 |
| 125 pF | same | 1.72 |
| 83 pF | same | 1.16 |
| 500 pF | same | 0.77 |
| 125 pF | output filter, 100 uA and 200 uA | 1.76 |
| 375 pF | same | 1.12 |
| 500 pF | same | 0.78 |
| 500 pF | the cell: output filter, 120 uA and 200 uA, 15/4 um mirror | 0.74 |

The larger capacitor puts the filter near 53 kHz (a time constant of about 3 us), which `base` must also settle through after power-up. Smaller capacitors than 83 pF were not tried, because `base` must stay stiff in the shaper's band.

The table in Fix comes from `signoff sim signoff/lagless.toml shaper_overload --corner CORNER`.

## Later

The capacitor was replaced by an active buffer, which also brought the overload residue under 0.04 % of full scale (`doc/notes/shaper-baseline-buffer.md`).
