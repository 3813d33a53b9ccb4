# Shaper: first-stage mirror out of headroom at ff_hot

## Cause

To keep the mirror's noise small beside the input pair's, the first try used 4/4 um mirror devices. At ff_hot the bias runs 1.4 times its tt current and the devices are hot, so the mirror node rose to 1.313 V against a tail of 1.314 V. The input device on the mirror side went into triode, the loop lost its gain and `out` sat at 7 mV. The noise bench still printed a figure, with an ENC of 21 000 e and a peak 6.7 ns after the pulse.

## Fix

The mirror is 10/4 um. Its gm is 0.21 mS, a third of the input pair's, and the mirror node sits at 0.97 V at ff_hot, which leaves the input device 89 mV above its saturation voltage. At ss_cold the tail source is the tightest device, at 30 mV above its saturation voltage.

| Corner | Mirror node (V) | Tail (V) | Input device margin (mV) | Tail source margin (mV) |
|---|---|---|---|---|
| tt | 0.892 | 1.277 | 324 | 192 |
| ss_cold | 0.851 | 1.423 | 532 | 31 |
| ff_hot | 0.973 | 1.154 | 89 | 356 |

The figures come from operating points of the channel in scratch decks (schematic).
