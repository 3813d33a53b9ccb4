# Shaper: peaking time at the fast, hot crossing with high passives

## Cause

`make crossings` ran the pulse bench at ff, 1.95 V, 105 C with res and cap high (corner `ff_rc_high`), where every time constant of the shaper's network is longest: the high-resistance poly and the MIM are both at their high end, and the poly rises further with temperature. The 1 ns response at `out` peaked 70.5 ns after the pulse in the high range and 70.8 ns in the low range, against the 30 to 70 ns of the peaking-time rows (`signoff sim crossings/lagless.toml pulse --corner ff_rc_high --samples 0`, extracted core and DAC, rest schematic). The same bench read 53.8 ns at tt.

The margin had been spent by the baseline buffer. Its stiff `base` took the old 1 kohm (`xrb`) out of the CR's return, and `xrcr` was lengthened from 6.2 to 6.7 kohm to hold the CR time constant at ff_hot (`doc/notes/shaper-cr-return.md`). With the amplifier's new operating point that moved the tt peak from 52.2 to 53.8 ns.

## Fix

The network's three resistors were shortened together by 4 % (`xr1` 10.4 to 10.0 kohm, `xrcr` 6.7 to 6.4 kohm, `xr2` 2.9 to 2.8 kohm), which scales every time constant of the network and keeps the Sallen-Key's Q.

| Run | Before | After |
|---|---|---|
| `pulse` at ff_rc_high, `peak_ns`, high and low range | 70.5, 70.8 ns | 69.2, 69.5 ns |
| `pulse` at tt, `peak_ns`, high and low range | 53.8, 54.0 ns | 52.9, 53.0 ns |
| `model` at ff_hot, `tau_cr_ns` (row `cr_time_constant`, at least 50 ns) | 54.3 ns | 52.1 ns |
| `noise` at tt, `enc_e` and `low_enc` | 2176, 6730 e | 2159, 6618 e |

The CR time constant at ff_hot bounds a further shortening, so the crossing keeps only 0.5 ns of margin. The peaking time spans 41 to 70 ns over the crossings of the passives, most of it from the resistors' and capacitors' own spread.

## After the noise cut

The noise cut took the amplifier's crossover down (larger mirror `xm3`, `xm4`) and the output RC to 0.5 kohm on 9.8 pF, and the low range's peak at ff_rc_high came to 70.1 ns on `make crossings` (high range within the row). `xro` is now 0.4 kohm (w = 2.5 um), so the output RC is 4.7 ns instead of 5.9 ns, and the same crossing reads 68.6 ns. The resistors of the network were not shortened again, because the CR time constant at ff_hot (51.0 ns against the row's 50 ns) bounds them. The ENC at tt went from 1921 to 1934 e (noise bench at tt), since the RC now passes a little more of the amplifier's noise above the band.
