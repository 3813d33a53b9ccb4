# A change of range kicked the bias core and moved base

## Failure

The first runs of the `range_change` bench (out and pre after a change to the low range and back, at code 16 and at the highest code the trim reaches) missed the 10 us row at every corner. out stayed outside 0.2 mV of its baseline for 10.6 to 11.2 us after each change, measured against its value 16 us after the change, which was itself still moving (the post refused it as "still moving 0.08 mV over the last 2 us"). These figures come from the schematic bias and shaper with the extracted core and DAC, on the design before the fix (`signoff sim signoff/lagless.toml range_change --corner CORNER`):

| Corner | Top code | out, to low range (us) | out, back to high range (us) | pre, to low / back at code 16 (mV) | pre, to low / back at the top code (mV) |
|---|---|---|---|---|---|
| tt | 21 | 10.7 | 11.1 | -62 / +201 | -83 / +256 |
| ss_cold | 18 | 10.6 | 11.1 | -49 / +150 | -56 / +163 |
| ff_hot | 24 | 10.8 | 11.2 | -77 / +253 | -118 / +378 |

## Cause

pre's own excursion passes the CR in about 100 ns and is not what holds out. A scratch run of the tt deck with the inner nodes saved showed the bias core's gate `pgate` falling by 46 mV when the low range came in and rising by 28 mV when it went out. In the high range the three extra DAC reference copies (7.8/18 um each, 420 um2 of gate) have no current path, so their drain `idacl` sits at vdd with the channels in triode. When `xdacs` closes, `idacl` falls by 1.27 V and the channels' charge leaves through their gates into `pgate`. Every output of the bias cell follows for about a microsecond, so `ishp` moves the shaper's reference stack (`bref` by +31 and -25 mV), and the 100 kohm, 20 pF filter carries that onto `base` (5 mV), which reaches out unshaped and decays with the filter's 2 to 3 us.

## Fix

The three copies became one device, `xdacl`, at L = 4 um with the same total current (4.5/4 um at xdac's 7.49 um). Its 18 um2 of gate holds about a twentieth of the charge, and the kick on `pgate` is gone. The short copy does not hold the ratio of a copy as long as xdac, so its width was set by the shift of `pre` between the ranges at the same code (row range_shift), which the headroom bench prints at code 16 and at the codes of both vref ends: with 4.9 um it read 3.02 mV at tt and rose with the code, with 4.7 um 0.51 mV, and after the bias core grew (xdac 7.49 um) 4.51 um gave 0.70 mV at tt.

| Corner | out, worst change (us) | range_shift (mV) |
|---|---|---|
| tt | 2.79 | 0.51 |
| ss_cold | 2.66 | 0.39 |
| ff_hot | 2.98 | 1.31 |

These are from `signoff sim signoff/lagless.toml range_change --corner CORNER` and `headroom` with the 4.7 um copy, before the bias core and the shaper grew. With the final cells the range_change bench gave 2.43 us at tt. The sign-off figures are in the datasheet's table of the gain ranges.
