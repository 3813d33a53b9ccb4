# Comparator decisions flipped by kickback

## Cause

In the first trim search on transistors every bit was kept, and the search ended at code 31 with `pre` 77 mV above target. The comparator decided low with `pre` 8 mV above `vref`. The tail and drain steps of the StrongARM kick about 150 fC into each input gate, and `pre` (follower A, a few hundred ohm) and `vref` (the tester, 1 kohm) recover from it at different rates, which put a differential error of more than 8 mV on the pair at the moment of decision. Alone with equal 1 kohm sources the comparator was right.

## Fix

Each input now passes an equal local filter (5 kohm and 4 pF) before its gate, so the kick charge lands in common mode on matched capacitors. With 1 ohm on `inp` and 1 kohm on `inn` it decides 0.5 mV of either sign correctly at tt and ss_cold. At ff_hot it repeats the previous decision for 0.5 mV, the hysteresis seen before the filters were added, and it is right again at 8 mV.

The figures above are schematic simulations: scratch decks of this cell with its neighbours while it was being fixed, and for the final values `signoff run signoff/lagless.toml` of 2026-12-20.

## Later change

The 64 um2 pair that replaced the low-threshold one (comparator-offset.md) kicks more charge, so each gate now also carries a copy of its input device clocked against the pair, which holds the kick into `pre` under 1 mV at every corner. The filters stay as they are.
