# Shaper: halving xr2 against twice xc2

## Cause

`xr2` (2.8 kohm) gave 6.5 % of the output noise power at tt, so the plan was to halve it and double `xc2`, which keeps R2 C2. The unity-gain Sallen-Key's Q is sqrt(R1 R2 C1 C2) / (C2 (R1 + R2)), so with `xr1` at 10 kohm and `xc1` at 10.8 pF it falls from about 0.66 to 0.37, and the shaper loses signal. With `xr2` at 1.4 kohm (l = 3.14 um) and `xc2` at 2 x 4.25 pF, and with the bias core and the baseline's mirrors already grown, the noise bench at tt gave 2079 e, 47.8 nV per electron at the peak and a shaper share of 52.3 % (limit 50 %), against 1978 e, 61.5 nV/e and 44.6 % with `xr2` and `xc2` as they were. The peak came 3 ns earlier on the pulse bench (50.4 ns at tt). The noise of `xr2` itself did fall by half in electrons, but the amplifier's noise and that of the output RC, which follow the network, did not fall with the signal.

Keeping the transfer with `xr2` at 1.4 kohm needs the network's capacitors refitted instead. An AC model of the network with an ideal follower, in a scratch deck, matched the old response with `xc1` at 18.2 pF and `xc2` at 5.25 pF. That kept the peak (59.5 nV/e) but gave 2126 e at tt and a shaper share of 51.2 % (57.7 % at ss_cold). The noise of `xr2` did not fall (7.7 % of 126.5 uV against 7.8 % of 121.2 uV), because it is bounded by the kT/C of the capacitors on `plus` and `mid`, and the larger `xc1` raised the amplifier's noise gain (`xm4` 9.9 % of the power against 7.1 %).

## Fix

`xr2` and `xc2` stay at 2.8 kohm and 4.25 pF. The in-band cut is taken from the output RC, whose noise at `out` is the kT/C of its capacitor and the 2 pF load. `xro` is 0.5 kohm (w = 2 um, l = 2 um) and `xcf` 9.8 pF (two 4.9 pF squares), which keeps the RC's 6 ns and brings the capacitance at `out` from 6 to 11.8 pF. At tt this took the ENC from 1970 to 1940 e at the same peak (61.9 nV/e), and `xro`'s share from 4.2 to 2.0 %.

Every figure is from the noise bench at tt (`signoff sim signoff/lagless.toml noise --corner tt`, schematic bias and shaper, extracted core and DAC), the variants as reruns of that run's folder with the shaper swapped, and the peak from `signoff sim signoff/lagless.toml pulse --corner tt`.
