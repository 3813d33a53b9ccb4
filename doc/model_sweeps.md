# Model sweeps

Every figure on this page comes from the Verilog-A model (`model/lagless_channel.va`) with the card that the model bench fitted at each corner, not from the transistors. The model bench ran first at each corner (`signoff sim signoff/lagless.toml model --corner C --out build/sweeps/C`), and its card was read from that run's log.

- Command: `python3 -m lagless.sweep temperature inl` (`make sweeps`, `make sweep-temperature` or `make sweep-inl`)
- Date: Mon Dec 21 04:12:17 UTC 2026
- Corners: tt, ss_cold, ff_hot

## Temperature drift with the code held

The code is the model's own nearest to vref 0.629 V at 27 C. pre is swept from -40 to 105 C in 5 C steps, and the largest move from its 27 C value is held against the specification's 150 mV.

| Corner | Code | pre at 27 C (V) | Largest move (mV) | At (C) | Result |
|---|---|---|---|---|---|
| tt | 16 | 0.6305 | +17.7 | -40 | met |
| ss_cold | 12 | 0.6271 | +21.6 | -40 | met |
| ff_hot | 18 | 0.6290 | +14.9 | -40 | met |

## INL over 64 charges

64 triangular charges (2 ns rise, 40 ns fall) from 1/64 of full scale (83 fC) up to full scale, at Cd 20 pF, the corner's temperature and the same code. INL is the largest distance of the shaper peaks from their least-squares line, over the line at full scale (`lagless.inl`), held against the specification's 1 %FS. The model bends at `out` by k2_out and k3_out, which the model bench fits from the transistors' shaper peaks of four triangular charges at code 16, so this INL carries the channel's large-signal curvature as well as k2 at `pre`.

The last INL is taken over every 8th charge alone, 1/8 to 1 of full scale, which are the charges of the linearity testbench. It compares directly with the specification's INL row on transistors. The same curve reads higher over all 64 charges, because the least-squares line then reaches down to 1/64 of full scale and the curve's ends lie further from it.

| Corner | Code | Full-scale peak (mV) | INL, 64 charges (%FS) | INL, 8 charges (%FS) | Result |
|---|---|---|---|---|---|
| tt | 16 | 27.831 | 0.1292 | 0.0902 | met |
| ss_cold | 12 | 25.305 | 0.1898 | 0.1331 | met |
| ff_hot | 18 | 31.881 | 0.2727 | 0.1893 | met |

## Fitted cards

### tt

Model bench: row model_agreement, met on the schematic: 1.2527 % (at most 3) at tt

```
.model lagless_fit lagless_channel
+ vin=0.55717
+ vin_tc1=-0.00041915758
+ vin_tc2=5.679309e-07
+ rf=102009.88
+ rf_tc1=0.00051475127
+ cf=2.1617239e-13
+ f_loop=17067373
+ zeta_loop=0.98846723
+ tau_zero=1.7734416e-08
+ k2=-8.8636026e-06
+ ilsb=4.4940959e-08
+ ilsb_tc1=0.0022028733
+ tau_cr=7.745652e-08
+ f_shaper=6736353.8
+ q_shaper=0.76471159
+ tau_out=9.4200973e-09
+ gain=0.3153233
+ baseline=0.798772
+ k2_out=-0.17531901
+ k3_out=2.3894231
+ cmp_offset=0
+ idd=0.00145953
```

### ss_cold

Model bench: row model_agreement, met on the schematic: 1.26153 % (at most 3) at ss_cold

```
.model lagless_fit lagless_channel
+ vin=0.57243
+ vin_tc1=-0.000432261
+ vin_tc2=5.5413516e-07
+ rf=115642.81
+ rf_tc1=0.00051484576
+ cf=2.4280544e-13
+ f_loop=13981861
+ zeta_loop=0.99054743
+ tau_zero=2.170263e-08
+ k2=-7.8836834e-05
+ ilsb=3.9362783e-08
+ ilsb_tc1=0.0022519334
+ tau_cr=9.6480174e-08
+ f_shaper=5457267.5
+ q_shaper=0.77094913
+ tau_out=1.1426975e-08
+ gain=0.3103107
+ baseline=0.788417
+ k2_out=-0.22503003
+ k3_out=5.5737235
+ cmp_offset=0
+ idd=0.000996713
```

### ff_hot

Model bench: row model_agreement, met on the schematic: 1.13327 % (at most 3) at ff_hot

```
.model lagless_fit lagless_channel
+ vin=0.544274
+ vin_tc1=-0.00040209127
+ vin_tc2=5.8384602e-07
+ rf=88463.452
+ rf_tc1=0.00051469894
+ cf=1.9285346e-13
+ f_loop=20083742
+ zeta_loop=0.96425348
+ tau_zero=1.4395539e-08
+ k2=0.00013077546
+ ilsb=5.3216345e-08
+ ilsb_tc1=0.0021407051
+ tau_cr=5.916883e-08
+ f_shaper=8268639.4
+ q_shaper=0.78660726
+ tau_out=7.9348924e-09
+ gain=0.33976328
+ baseline=0.833281
+ k2_out=-0.41128996
+ k3_out=2.48312
+ cmp_offset=0
+ idd=0.00213575
```
