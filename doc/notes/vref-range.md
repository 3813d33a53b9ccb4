# Trim and linearity at the ends of the vref range

## Design

The vref port is held to 25 mV either side of `pre` at tt, 27 C and code 16, which the kickback testbench puts at 0.629 V. The ends are therefore targets of 0.604 V and 0.654 V, and every search runs against its target raised by half a step (2.25 mV).

The trim testbench searches both ends in one transient at 27 C. The low end is searched first, vref then steps to the high end, and a second start restarts `trim_sar` from code 16. Each found code is then held at -40 and 105 C in an ngspice run of its own, because d_cosim cannot restart Icarus. Every error and drift is printed under the row's figure name (`error_mv`, `drift_mv`), so the rows judge both ends, and once more under a name of its own end.

The linearity testbench finds the code of each end at 27 C from operating points, setting one bit at a time from the MSB and keeping it while `pre` stays below vref. This is the search of `trim_sar` with an offset-free comparator. At the corner's temperature it then holds that code, checks the saturation margins of the preamplifier's signal-path devices with 2 uA through Rf (full scale, `pre` 0.2 V down), and runs the eight triangular charges. `lagless.inl` reads the two records and prints `inl_pct` for each.

## Codes at the ends

| Corner | Low end, search over 16 samples | Low end, offset-free | High end, search over 16 samples | High end, offset-free |
|---|---|---|---|---|
| tt | 10 to 12 | 10 | 20 to 24 | 21 |
| ss_cold | 7 to 8 | 7 | 18 to 20 | 18 |
| ff_hot | 12 to 14 | 13 | 23 to 26 | 24 |

Every code stays at least 5 steps from code 0 and code 31.

## Results

| Figure | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Trim error, worst of 32 (16 samples, two ends) | 12 mV, 8 mV planned | 3.89 mV | 3.42 mV | 3.91 mV |
| Trim error, rms of 32 | | 1.60 mV | 1.62 mV | 2.03 mV |
| Drift with the code held, worst of 32 | 150 mV | 28.4 mV | 33.6 mV | 23.7 mV |
| INL, low end | 1 %FS | 0.090 % | 0.140 % | 0.016 % |
| INL, high end | 1 %FS | 0.085 % | 0.133 % | 0.012 % |
| Saturation margin at full scale, low end | 20 mV | 39.3 mV | 28.8 mV | 52.0 mV |
| Saturation margin at full scale, high end | 20 mV | 38.9 mV | 28.5 mV | 51.6 mV |

The trim figures come from `signoff sim signoff/lagless.toml trim --corner CORNER --samples 16`, run one corner at a time. The trim error at the low end was 3.89 mV at tt (sample 11), 3.42 mV at ss_cold (sample 3) and 3.91 mV at ff_hot (sample 9). The linearity figures come from `signoff sim signoff/lagless.toml linearity --corner CORNER` at nominal. The first cut's worst trim error at a single target of 0.62 V was 11.3 mV (ss_cold, sample 15). No design failure was met in this part. All figures are schematic.
