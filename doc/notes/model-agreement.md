# Model agreement with the transistors

## Result

The model bench runs the fitted model and the extracted channel side by side with the 1 ns pulse at half scale (27.5 fC, Cd 20 pF, code 16), and compares the peak at `out` about its baseline. The specification allows 3 %.

| Corner | Transistors (mV) | Model (mV) | Error (%) | Peak, transistors / model (ns) |
|---|---|---|---|---|
| tt | 10.127 | 9.980 | 1.45 | 52.7 / 53.0 |
| ss_cold | 8.953 | 8.821 | 1.48 | 64.6 / 65.0 |
| ff_hot | 12.028 | 11.832 | 1.63 | 43.5 / 43.6 |

The model bench at each corner takes about 70 s on one core, extraction included.

## Attempts

| Model | Result at tt |
|---|---|
| Feedback pole and pair, shaper with three poles, each point weighed alone | not run: the fits missed by 19.5 % (preamplifier) and 47 % (shaper) |
| Loop zero and output RC added, points weighed against the peak (the model as committed) | 1.45 % |
| The same, shaper fitted against the whole path from the sensor current to `out` | 2.06 %, not kept |

## Remaining error

The model reads low at every corner. At a tenth of half scale the transistors give 1.009 mV against the model's 0.998 mV (1.1 %), so most of the error is in the small-signal fit: the shaper's four poles cannot hold the baseline filter's doublet below 500 kHz or the edge feedthrough above 30 MHz. The other 0.4 % is a slight expansion of the transistors' shaper at half scale, which the model does not carry, since its only curvature is k2 at `pre`. At `pre` the model's step is within 0.8 % of the transistors' at its peak, and its area within 0.3 %.

## Temperature

The temperature coefficients are fitted from operating points at codes 0 and 31. At code 16 and tt, scratch operating points of the transistors move `pre` by +17.8 mV at -40 C and -13.1 mV at 105 C from 27 C, and the model's sweep (`doc/model_sweeps.md`) finds +17.7 mV at -40 C as its largest move.
