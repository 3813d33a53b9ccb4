# Noise below 100 kHz and the shaper's share at ss_cold

## Cause

Growing the beta multiplier sixteen times and the baseline's mirrors took the bias cell's 1/f noise from 12.7 % to under 1 % of the output noise power at tt. Two rows then failed at ss_cold. The power below 100 kHz stayed at 8.8 % of the total (limit 8 %), because what was left there does not fall with gate area: the white current noise of the bias core and of the reference leg, which the reference filter passes up to about 60 kHz, and the kT/C of the two filters (`xrbf` with `xcbf`, `xrbp` with `xcbp`). The shaper's own share rose to 50.2 % (limit 50 %), since the total fell while the shaper's noise stayed.

## Fix

The output RC took the shaper's share down (`doc/notes/shaper-sallen-key-impedance.md`), and four more sources below 100 kHz were cut:
- the amplifier's mirror `xm3` and `xm4` is 22.5/6 um (15/4 before), the same W/L with 2.25 times the area, because its 1/f noise reaches `out` at low frequency through the follower;
- `xmb2` is 48/6 um (32/4 in the first cut), with its copies narrowed for their currents;
- the replica `xmbr` is 32/8 um (16/4), the same W/L;
- the reference diode is a stack of two 17.5/20 um devices (`doc/notes/mos-length-limit.md`), four times the area of 7/16 at its W/L.

A longer reference filter was tried and dropped. `xrbf` at 130 kohm gave 8.1 % at ss_cold but took `baseline_ready` at ss_cold from 37.8 to 45.0 us against the 50 us row.

| Step | tt: ENC, below 100 kHz, shaper | ss_cold: ENC, below 100 kHz, shaper | ff_hot: ENC, below 100 kHz, shaper |
|---|---|---|---|
| bias core, mirrors, `xcbf` 3400 um2 | 1970 e, 7.9 %, 44.2 % | 1823 e, 8.8 %, 50.2 % | |
| and the output RC | 1940 e, 8.1 %, 42.4 % | 1790 e, 9.0 %, 48.3 % | |
| and `xm3`, `xm4` 22.5/6 | 1934 e, 7.8 %, 42.0 % | 1775 e, 8.6 %, 47.5 % | |
| and `xrbf` 130 kohm (dropped) | | 1768 e, 8.1 %, 47.6 % | |
| and `xmb2` 48/6, `xmbr` 32/8 | 1928 e, 7.4 %, 41.8 % | 1774 e, 8.2 %, 47.5 % | |
| and the stacked reference diode | 1923 e, 6.9 %, 41.5 % | 1769 e, 7.7 %, 47.2 % | 2128 e, 5.6 %, 35.8 % |
| the cells as committed | 1920 e, 6.7 %, 41.6 % | 1749 e, 7.7 %, 48.0 % | 2139 e, 5.4 %, 35.5 % |

The steps are reruns of the noise bench's run folders with the bias and shaper swapped, the last line `signoff sim signoff/lagless.toml noise --corner CORNER`, all with the schematic bias and shaper and the extracted core and DAC. The steps ran with the bias cell's first output copies (`doc/notes/bias-output-copies.md`), so they differ from the last line by a few electrons. `baseline_ready` is from `signoff sim signoff/lagless.toml powerup --corner ss_cold` and its rerun with `xrbf` swapped.
