# Trim range at the slow crossing with low passives

## Cause

`make crossings` ran the trim search at ss, 1.7 V with res and cap low (the search always runs at 27 C). There `pre` at code 16 sits about 57 mV above its tt value: the slow devices raise the input device's Vgs, and the low resistors raise every bias current, which goes as T/R, so the input device carries more current too. The DAC reaches about 70 mV either side of code 16, so the low end of the vref range (0.604 V, 25 mV below the tt centre) needs about 82 mV below code 16. The search ended at code 0 with `pre` 13.7 mV above its target, against the specification's 12 mV; the high end ended at code 9 with a 2.5 mV error (`signoff sim crossings/lagless.toml trim --corner ss_rc_low --samples 0`). At the three sign-off corners every search stays between codes 7 and 26.

## Fix

Not mended in this revision, and listed in `signoff/pending`. The trim procedure, which is not built yet, is to report a search that ends at code 0 or 31 as out of range, so that such a part is rejected, not shipped mistrimmed. The mend we would try first is a larger step: the DAC's reference comes from the bias cell's `xdac` device, and a 55 nA step (880 nA reference) would reach about 85 mV either side, with the half-step and the benches' search levels moved to match. The trim error budget holds a 2.75 mV half step.
