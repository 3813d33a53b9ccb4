# Shaper: first-stage mirror out of headroom at ff_hot

## Cause

The NMOS mirror under the PMOS input pair sets the input devices' drain voltage, and at ff_hot the bias runs about 1.4 times its tt current while the devices are hot. Two designs have run out of room there:
- A 4/4 um mirror at 40 uA a side put the mirror node at 1.313 V against a tail of 1.314 V. The loop lost its gain, `out` sat at 7 mV, and the noise bench still printed an ENC of 21 000 e.
- The 10/4 um mirror that fixed it took the first stage to 60 uA a side, and the mirror node rose to 1.102 V against a tail of 1.175 V. `xm1` had 73 mV across it against a saturation voltage of 120 mV, and `out` sat 25 mV below `plus`. `shaper_loop` still gave 53.7 degrees, because its stand-in bias is not the channel's, but `shaper_pulse` at ff_hot showed a 24 mV peak and a 43 % lead, and `noise` an ENC of 3719 e.

## Fix

The mirror is 15/4 um at 60 uA a side, which puts its node back below 1 V at ff_hot. The tightest device is now the tail source at ss_cold, 14 mV above its saturation voltage (31 mV with the 80 uA tail).

| Corner | Mirror node (V) | Tail (V) | `xm1` Vds - Vdsat (mV) | `xmt` Vds - Vdsat (mV) |
|---|---|---|---|---|
| tt | 0.891 | 1.296 | 337 | 172 |
| ss_cold | 0.849 | 1.439 | 546 | 14 |
| ff_hot | 0.973 | 1.176 | 101 | 333 |

The figures come from operating points of the channel, taken in scratch decks built on the `shaper_pulse` bench (schematic shaper, drawn core). The failing case was seen in `signoff sim signoff/lagless.toml shaper_pulse --corner ff_hot` and `signoff sim signoff/lagless.toml noise --corner ff_hot`.
