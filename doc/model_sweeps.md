# Model sweeps

Every figure on this page comes from the Verilog-A model (`model/lagless_channel.va`) with the card that the model bench fitted at each corner, not from the transistors. The model bench ran first at each corner (`signoff sim signoff/lagless.toml model --corner C --out build/sweeps/C`), and its card was read from that run's log.

- Command: `python3 -m lagless.sweep temperature inl` (`make sweeps`, `make sweep-temperature` or `make sweep-inl`)
- Date: Mon Dec 21 02:40:07 UTC 2026
- Corners: tt, ss_cold, ff_hot

## Temperature drift with the code held

The code is the model's own nearest to vref 0.629 V at 27 C. pre is swept from -40 to 105 C in 5 C steps, and the largest move from its 27 C value is held against the specification's 150 mV.

| Corner | Code | pre at 27 C (V) | Largest move (mV) | At (C) | Result |
|---|---|---|---|---|---|
| tt | 16 | 0.6305 | +17.7 | -40 | met |
| ss_cold | 12 | 0.6271 | +21.6 | -40 | met |
| ff_hot | 18 | 0.6290 | +14.9 | -40 | met |

## INL over 64 charges

64 triangular charges (2 ns rise, 40 ns fall) from 1/64 of full scale (83 fC) up to full scale, at Cd 20 pF, the corner's temperature and the same code. INL is the largest distance of the shaper peaks from their least-squares line, over the line at full scale (`lagless.inl`), held against the specification's 1 %FS. The model's only curvature is k2 at pre, and its shaper is linear, so this INL is the preamplifier's alone.

| Corner | Code | Full-scale peak (mV) | INL (%FS) | Result |
|---|---|---|---|---|
| tt | 16 | 27.657 | 0.0001 | met |
| ss_cold | 12 | 25.167 | 0.0002 | met |
| ff_hot | 18 | 31.383 | 0.0005 | met |

## Fitted cards

### tt

Model bench: row model_agreement, met on the schematic: 1.45028 % (at most 3) at tt

```
.model lagless_fit lagless_channel
+ vin=0.55717
+ vin_tc1=-0.00041915758
+ vin_tc2=5.679309e-07
+ rf=102009.88
+ rf_tc1=0.00051475127
+ cf=2.1617239e-13
+ f_loop=17067341
+ zeta_loop=0.98846923
+ tau_zero=1.7734493e-08
+ k2=-8.8631458e-06
+ ilsb=4.4940959e-08
+ ilsb_tc1=0.0022028733
+ tau_cr=7.7424732e-08
+ f_shaper=6733637.1
+ q_shaper=0.76523533
+ tau_out=9.5300924e-09
+ gain=0.31548579
+ baseline=0.796594
+ cmp_offset=0
+ idd=0.00145353
```

### ss_cold

Model bench: row model_agreement, met on the schematic: 1.47626 % (at most 3) at ss_cold

```
.model lagless_fit lagless_channel
+ vin=0.57243
+ vin_tc1=-0.000432261
+ vin_tc2=5.5413516e-07
+ rf=115642.81
+ rf_tc1=0.00051484576
+ cf=2.4280544e-13
+ f_loop=13981828
+ zeta_loop=0.99054986
+ tau_zero=2.1702748e-08
+ k2=-7.8838729e-05
+ ilsb=3.9362783e-08
+ ilsb_tc1=0.0022519334
+ tau_cr=9.6264076e-08
+ f_shaper=5447840.3
+ q_shaper=0.77311354
+ tau_out=1.1604774e-08
+ gain=0.31155176
+ baseline=0.787086
+ cmp_offset=0
+ idd=0.000991201
```

### ff_hot

Model bench: row model_agreement, met on the schematic: 1.62954 % (at most 3) at ff_hot

```
.model lagless_fit lagless_channel
+ vin=0.544274
+ vin_tc1=-0.00040209127
+ vin_tc2=5.8384602e-07
+ rf=88463.453
+ rf_tc1=0.00051469894
+ cf=1.9285333e-13
+ f_loop=20083695
+ zeta_loop=0.96425598
+ tau_zero=1.4395607e-08
+ k2=0.00013077257
+ ilsb=5.3216345e-08
+ ilsb_tc1=0.0021407051
+ tau_cr=5.9216388e-08
+ f_shaper=8274962.6
+ q_shaper=0.78562681
+ tau_out=8.0358362e-09
+ gain=0.33916727
+ baseline=0.829685
+ cmp_offset=0
+ idd=0.00212606
```
