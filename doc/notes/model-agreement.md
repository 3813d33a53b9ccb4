# Model agreement with the transistors

## Result

The model bench runs the fitted model and the extracted channel side by side with the 1 ns pulse at half scale (27.5 fC, Cd 20 pF, code 16), and compares the peak at `out` about its baseline. The specification allows 3 %.

| Corner | Transistors (mV) | Model (mV) | Error (%) | Peak, transistors / model (ns) |
|---|---|---|---|---|
| tt | 10.138 | 10.011 | 1.25 | 52.6 / 52.9 |
| ss_cold | 8.942 | 8.829 | 1.26 | 64.4 / 64.8 |
| ff_hot | 12.071 | 11.934 | 1.13 | 43.5 / 43.6 |

The model bench at each corner takes 85 to 125 s on one core, extraction included, of which the train of four triangular charges takes 25 to 40 s.

## Attempts

| Model | Result at tt |
|---|---|
| Feedback pole and pair, shaper with three poles, each point weighed alone | not run: the fits missed by 19.5 % (preamplifier) and 47 % (shaper) |
| Loop zero and output RC added, points weighed against the peak | 1.45 % |
| The same, shaper fitted against the whole path from the sensor current to `out` | 2.06 %, not kept |
| Loop zero and output RC, with k2_out and k3_out at `out` from the train (the model as committed) | 1.25 % |

## Remaining error

The model reads low at every corner. At a tenth of half scale the transistors give 1.009 mV against the model's 0.998 mV (1.1 %), so most of the error is in the small-signal fit: the shaper's four poles cannot hold the baseline filter's doublet below 500 kHz or the edge feedthrough above 30 MHz. The rest was a slight expansion of the transistors' peak at half scale. k2_out and k3_out, fitted from the train, now carry it, and took 0.20, 0.24 and 0.51 points off the error at tt, ss_cold and ff_hot. At `pre` the model's step is within 0.8 % of the transistors' at its peak, and its area within 0.3 %.

## Temperature

The temperature coefficients are fitted from operating points at codes 0 and 31. At code 16 and tt, scratch operating points of the transistors move `pre` by +17.8 mV at -40 C and -13.1 mV at 105 C from 27 C, and the model's sweep (`doc/model_sweeps.md`) finds +17.7 mV at -40 C as its largest move.
