# Trim range at the slow crossing with low passives

## Cause

`make crossings` ran the trim search at ss, 1.7 V with res and cap low. With `--samples 0` the trim rows are left out, and their 27 C with them, so the search ran at the crossing's own -40 C (its log reads TEMP = -40). There `pre` at code 16 sits about 57 mV above its tt value: the slow devices raise the input device's Vgs, and the low resistors raise every bias current, which goes as T/R, so the input device carries more current too. The DAC reaches about 70 mV either side of code 16, so the low end of the vref range (0.604 V, 25 mV below the tt centre) needs about 82 mV below code 16. The search ended at code 0 with `pre` 13.7 mV above its target, against the specification's 12 mV; the high end ended at code 9 with a 2.5 mV error (`signoff sim crossings/lagless.toml trim --corner ss_rc_low --samples 0`). At the three sign-off corners every search stays between codes 7 and 26.

## At 27 C

The tester trims at 27 C only. The trim procedure at the same crossing (`signoff sim crossings/lagless.toml trim_procedure --corner ss_rc_low --at target=0.604`) sets 27 C itself, and ends on code 3 with `pre` 1.69 mV below the low end's target. Adding `--at temp=27` gives the same code and `pre`. At 27 C the low end is therefore in range at this crossing.

## Fix

The crossings runner now gives the trim bench `--at temp=27`, the trim rows' own condition, and each line of `doc/crossings.md` carries the date of its run. Rerun at every crossing (`python3 crossings/run.py trim`), every search at 27 C ends within 2.5 mV of its target at both ends of the vref range (worst 2.44 mV at ff, 1.95 V with res and cap high), and the held code moves `pre` by at most 33 mV at -40 and 105 C. The trim procedure still reports a search that ends at code 0 or 31 as out of range, so that a part that would need a code beyond the DAC is rejected, not shipped mistrimmed.
