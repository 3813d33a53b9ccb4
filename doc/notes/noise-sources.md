# Noise cut at its sources

## Design

At 97fe96a the bias cell gave 16.9 % of the output noise power at tt, almost all of it the 1/f noise of the beta multiplier, and 21.7 % of the power lay below 100 kHz. The core holds I R near 1.3 Ut ln 8, so the 1/f voltage noise of its devices becomes a relative noise of every current it sets. `ishp` carries it through the shaper's mirrors and the reference leg `xmbl` into the diode stack that sets `base` (about 1.8 mV for each percent of current), and `base` reaches `out` unshaped. The cure is gate area at the sources, at the W/L that sets each operating point:
- the beta multiplier is sixteen times its former gate area (`xn1` and `xn2a` to `xn2h` 112/4 um, `xp1` and `xp2` 24/16 um), which leaves the bias cell's 1/f noise at 0.9 % of the output power at tt (12.7 % before);
- the output copies `xpre` and `xshp` have xp2's 6 um fingers, so their ratio holds over the corners (`doc/notes/bias-output-copies.md`);
- on the baseline's path, `xmb0` and `xmb1` are stacks of two 20/20 um devices (`doc/notes/mos-length-limit.md`), `xmb2` is 48/6 um, `xmbl` 69/16 um, `xmbr` 32/8 um, and the reference diode a stack of two 17.5/20 um devices at the W/L of the former 7/16 um;
- `xcbf` grew from 2,400 to 3,400 um2 for its kT/C, so the shaper's MOS capacitors (`xcbf` and `xcbp`) reach the 5,000 um2 allowed.

The white noise of the bias core and of the reference leg does not fall with area. The reference filter (100 kohm on about 26 pF) passes it up to about 60 kHz, and it is most of what stays below 100 kHz (the bias cell's white noise is 2.9 % of the output power at tt, against 4.3 % before). A longer filter would cut it but slows the baseline's settling after power-up (`doc/notes/noise-low-band-ss-cold.md`).

The in-band cut is the output RC: `xro` is 0.5 kohm and `xcf` 9.8 pF, for the same 6 ns and half the kT/C at `out`. Halving `xr2` against twice `xc2` lost a fifth of the signal and was dropped (`doc/notes/shaper-sallen-key-impedance.md`). The amplifier's mirror `xm3` and `xm4` is 22.5/6 um for its 1/f noise, which reaches `out` at low frequency. No current was added.

| Corner | ENC before (e) | ENC after (e) | Below 100 kHz before | Below 100 kHz after | Shaper's share after |
|---|---|---|---|---|---|
| tt | 2159 | 1920 | 21.7 % | 6.7 % | 41.6 % |
| ss_cold | 2001 | 1749 | 23.5 % | 7.7 % | 48.0 % |
| ff_hot | 2352 | 2139 | 18.6 % | 5.4 % | 35.5 % |

Shares of the output noise power at tt, before and after, with the part below 100 kHz in parentheses:

| Block | Before | After |
|---|---|---|
| bias | 16.9 % (15.7 %) | 3.8 % (3.4 %) |
| preamp_bias | 2.0 % | 2.5 % |
| preamp | 28.1 % | 35.8 % |
| trimdac | 9.7 % | 12.1 % |
| shaper amplifier (`xm1` to `xm5`, `xmt`, `xml`, `xrz`) | 18.6 % (0.4 %) | 22.1 % (0.3 %) |
| shaper network resistors (`xr1`, `xrcr`, `xr2`, `xro`) | 12.9 % (0.1 %) | 13.8 % (0.1 %) |
| shaper baseline (mirrors, buffer, reference, filters) | 8.5 % (5.5 %) | 5.6 % (2.9 %) |
| comparator | under 0.01 % | under 0.01 % |
| sensor | 3.3 % | 4.2 % |

The total fell from 132.8 to 120.0 uV rms at `out` at tt, with the peak at 61.5 and 62.5 nV per electron, so a block whose noise did not change holds a larger share. The low range's ENC fell from 6618 to 5374 e at tt.

## Sizes

| Part | Before | After |
|---|---|---|
| beta multiplier gate | 300 um2 | 4,800 um2 |
| `xpre`, `xshp` gate | 96 um2 each | 407 um2 each |
| shaper's NMOS mirrors (`xmb0`, `xmb1`) gate | 128 um2 each | 800 um2 each |
| `xmb2`, `xmbl`, `xmbr` gate | 32, 320, 64 um2 | 288, 1,106, 256 um2 |
| reference diode gate | 112 um2 | 700 um2 |
| `xm3`, `xm4` gate | 60 um2 each | 135 um2 each |
| shaper's MOS capacitors | 4,000 um2 | 5,000 um2 |
| shaper's MIM capacitors | 13,864 um2 | 16,717 um2 |

## Other rows

Every row below was run on the cells as committed with `signoff sim signoff/lagless.toml BENCH --corner CORNER` (schematic bias and shaper, extracted core and DAC), and each is met. The figures before are reruns of the same run folders with the cells of 97fe96a.

| Row | tt before | tt | ss_cold before | ss_cold | ff_hot before | ff_hot |
|---|---|---|---|---|---|---|
| peaking time, pulse bench (ns) | 52.9 | 53.5 | 64.7 | 65.5 | 43.8 | 44.3 |
| shaper_phase_margin (deg) | 117.2 | 90.2 | 110.8 | 88.5 | 116.1 | 93.1 |
| baseline_phase_margin (deg) | 79.8 | 79.8 | 80.5 | 80.5 | 79.0 | 79.0 |
| shaper_saturation_margin (mV) | 250.2 | 248.8 | 142.5 | 134.3 | 95.3 | 107.2 |
| shaper_feedthrough (%) | 0.41 | 0.33 | 0.54 | 0.42 | 0.27 | 0.24 |
| overload_recovery (%FS) | 0.029 | 0.029 | 0.026 | 0.027 | 0.020 | 0.019 |
| supply_rejection at 1 MHz (dB) | 35.2 | 33.9 | 33.0 | 32.2 | 36.4 | 33.9 |
| idle supply current (mA) | 1.479 | 1.480 | 1.010 | 1.019 | 2.163 | 2.137 |
| baseline_ready (us) | 26.5 | 35.4 | 29.1 | 38.1 | 24.7 | 33.2 |
| release_baseline (us) | 24.8 | 33.7 | 27.3 | 36.4 | 23.1 | 31.6 |
| `pre` within 1 mV after the ramp (us) | 8.4 | 7.5 | 10.5 | 7.8 | 6.8 | 7.2 |
| startup and release_startup | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 |

The supply current is judged at tt only. The linearity bench at tt gives 0.041 to 0.055 %FS (inl, 0.047 to 0.062 before) and 0.026 to 0.031 %FS (low_inl), and the model bench at tt a CR time constant of 65.9 ns (67.4 before). Neither ran at the other corners.

The shaper's loop crosses over at 73 MHz at tt (119 MHz before). At ff_hot it was 131 MHz with the first cut of the bias core and mirrors, 106 MHz with the output RC, whose lower resistor puts more of `xcf` on `drive`, and 76 MHz with the larger mirror `xm3` and `xm4`. The baseline settles about 9 us later after power-up than before, because `xcbf` grew. The tail's margin at ss_cold fell by 8 mV because the PMOS copies of `xmb2` are narrower, and the pair's margin at ff_hot rose by 12 mV with the baseline 4.5 mV higher there (0.834 against 0.830 V at `out`).

The output RC later went to 0.4 kohm on the same 9.8 pF, for the peaking time at the fast, hot crossing with high passives (`shaper-peaking-crossing.md`), and the start-up's sense device to 56/4 um (`bias-startup-sense-crossing.md`).
