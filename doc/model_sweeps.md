# Model sweeps

Every figure on this page comes from the Verilog-A model (`model/lagless_channel.va`) with the card that the model bench fitted at each corner, not from the transistors. The model bench ran first at each corner (`signoff sim signoff/lagless.toml model --corner C --out build/sweeps/C`), and its card was read from that run's log.

- Command: `python3 -m lagless.sweep temperature inl` (`make sweeps`, `make sweep-temperature` or `make sweep-inl`)
- Date: Mon Dec 21 10:45:24 UTC 2026
- Corners: tt, ss_cold, ff_hot

## Temperature drift with the code held

The code is the model's own nearest to vref 0.629 V at 27 C. pre is swept from -40 to 105 C in 5 C steps, and the largest move from its 27 C value is held against the specification's 150 mV. The low range holds the code found in the high range, as the trim at 27 C is made in the high range only.

| Corner | Range | Code | pre at 27 C (V) | Largest move (mV) | At (C) | Result |
|---|---|---|---|---|---|---|
| tt | high | 16 | 0.6305 | +17.6 | -40 | met |
| tt | low | 16 | 0.6321 | +17.4 | -40 | met |
| ss_cold | high | 12 | 0.6271 | +21.6 | -40 | met |
| ss_cold | low | 12 | 0.6285 | +21.4 | -40 | met |
| ff_hot | high | 18 | 0.6290 | +14.9 | -40 | met |
| ff_hot | low | 18 | 0.6308 | +14.6 | -40 | met |

## INL over 64 charges

64 triangular charges (2 ns rise, 40 ns fall) from 1/64 of full scale (83 fC) up to full scale, at Cd 20 pF, the corner's temperature and the same code. INL is the largest distance of the shaper peaks from their least-squares line, over the line at full scale (`lagless.inl`), held against the specification's 1 %FS. The model bends at `out` by k2_out and k3_out, which the model bench fits from the transistors' shaper peaks of four triangular charges at code 16, so this INL carries the channel's large-signal curvature as well as k2 at `pre`.

The last INL is taken over every 8th charge alone, 1/8 to 1 of full scale, which are the charges of the linearity testbench. It compares directly with the specification's INL row on transistors. The same curve reads higher over all 64 charges, because the least-squares line then reaches down to 1/64 of full scale and the curve's ends lie further from it. The low range's charges are 4 times the high range's.

| Corner | Range | Code | Full-scale peak (mV) | INL, 64 charges (%FS) | INL, 8 charges (%FS) | Result |
|---|---|---|---|---|---|---|
| tt | high | 16 | 29.321 | 0.0778 | 0.0551 | met |
| tt | low | 16 | 30.361 | 0.0756 | 0.0537 | met |
| ss_cold | high | 12 | 26.660 | 0.1211 | 0.0863 | met |
| ss_cold | low | 12 | 27.585 | 0.1133 | 0.0812 | met |
| ff_hot | high | 18 | 33.699 | 0.2533 | 0.1758 | met |
| ff_hot | low | 18 | 35.210 | 0.2624 | 0.1821 | met |

## Fitted cards

### tt

Model bench: row model_agreement, met on the schematic: 0.0122875 % (at most 3) at tt

```
.model lagless_fit lagless_channel
+ vin=0.557169
+ vin_tc1=-0.00041915969
+ vin_tc2=5.6812225e-07
+ rf=102036.19
+ rf_tc1=0.00051467829
+ cf=2.2071558e-13
+ f_loop=16376165
+ zeta_loop=0.97661354
+ tau_zero=1.7956325e-08
+ k2=-8.8589908e-06
+ ilsb=4.4940752e-08
+ ilsb_tc1=0.002202966
+ tau_cr=6.7443132e-08
+ f_shaper=6897417
+ q_shaper=0.71397374
+ tau_out=1.0710961e-08
+ gain=0.36410629
+ baseline=0.784472
+ k2_out=-0.031801774
+ k3_out=2.565393
+ cmp_offset=0
+ idd=0.001479
+ rf_low=26098.414
+ cf_low=8.5758898e-13
+ f_loop_low=15162586
+ zeta_loop_low=1.0389799
+ tau_zero_low=2.1513603e-08
+ k2_low=0.0027285799
+ ilsb_low=1.7946092e-07
+ idd_low=0.00158393
```

### ss_cold

Model bench: row model_agreement, met on the schematic: 0.0681758 % (at most 3) at ss_cold

```
.model lagless_fit lagless_channel
+ vin=0.57243
+ vin_tc1=-0.00043226693
+ vin_tc2=5.5404674e-07
+ rf=115673.02
+ rf_tc1=0.00051484121
+ cf=2.4739473e-13
+ f_loop=13476057
+ zeta_loop=0.98046179
+ tau_zero=2.1926711e-08
+ k2=-7.8842598e-05
+ ilsb=3.9362406e-08
+ ilsb_tc1=0.0022518636
+ tau_cr=8.2745025e-08
+ f_shaper=5588132.4
+ q_shaper=0.71393394
+ tau_out=1.3143598e-08
+ gain=0.36195623
+ baseline=0.767922
+ k2_out=-0.0028835432
+ k3_out=5.9140466
+ cmp_offset=0
+ idd=0.0010104
+ rf_low=29643.982
+ cf_low=9.6224359e-13
+ f_loop_low=12510827
+ zeta_loop_low=1.0415625
+ tau_zero_low=2.6055055e-08
+ k2_low=0.0064325711
+ ilsb_low=1.5750325e-07
+ idd_low=0.00108693
```

### ff_hot

Model bench: row model_agreement, met on the schematic: 0.0546171 % (at most 3) at ff_hot

```
.model lagless_fit lagless_channel
+ vin=0.544274
+ vin_tc1=-0.00040209127
+ vin_tc2=5.8384602e-07
+ rf=88487.307
+ rf_tc1=0.00051469894
+ cf=1.9754994e-13
+ f_loop=19189417
+ zeta_loop=0.95224718
+ tau_zero=1.4639916e-08
+ k2=0.00013078821
+ ilsb=5.3216236e-08
+ ilsb_tc1=0.0021406627
+ tau_cr=5.2149096e-08
+ f_shaper=8398338
+ q_shaper=0.74474689
+ tau_out=8.7869945e-09
+ gain=0.39030289
+ baseline=0.829625
+ k2_out=-0.36278177
+ k3_out=2.0270705
+ cmp_offset=0
+ idd=0.00216369
+ rf_low=22632.283
+ cf_low=7.5733357e-13
+ f_loop_low=17975667
+ zeta_loop_low=1.005465
+ tau_zero_low=1.7489577e-08
+ k2_low=0.0019531636
+ ilsb_low=2.1239689e-07
+ idd_low=0.00230719
```
