# Shaper: active baseline buffer

## Design

The CR returns its signal current to `base` through `xrcr`, so `base` must be stiff in band. It is driven by a flipped voltage follower instead of the 500 pF MOS capacitor of the first design (`doc/notes/shaper-baseline-recovery.md`):
- `xmbf` (lvt NMOS, 72/2 um) holds `base` one Vgs below `bgate`, carrying the 45 uA of `xmbi`;
- `xmbs` (16/1 um) is the shunt device that sinks whatever the CR and `xmbf` bring to `base`;
- a level shift from `bloop` to the gate of `xmbs` (190 kohm with 2.5 uA from `xmbk`, bypassed by 1 pF) keeps `xmbf` saturated while the current of `xmbs` swings;
- `xcbc` (2 pF MIM) at `bloop` sets the dominant pole.

The reference is a 5 uA stack: the diode `xmbd` (7/16 um), which sets `base` near 0.8 V, and `xmbr`, which runs at `xmbf`'s current density so that the follower's Vgs cancels. It is filtered by `xrbf` (100 kohm) on `xcbf` (20 pF MOS) with a corner near 50 kHz. `xmbf` and `xmbr` sit in isolated p-wells (deep n-well) with the body tied to the source. With the body effect the stack reached 1.61 V at ss_cold (a scratch operating point of the stack alone), which left `xmbl` less than 0.1 V at 1.7 V. Tied to their sources, the stack stays at 1.33 to 1.36 V.

The gate of `xmbi` is filtered towards vdd (`xrbp`, `xcbp`), see `doc/notes/shaper-baseline-supply-rejection.md`.

`base` rises a little with temperature (0.768, 0.784 and 0.830 V at ss_cold, tt and ff_hot, the baseline at `out`). This keeps the amplifier's tail saturated at ss_cold and its input pair at ff_hot, as the old diode did.

## Area and current

| Item | Old baseline | Buffer and reference |
|---|---|---|
| MOS capacitance | 56,000 um2 (`xcb`) | 4,000 um2 (`xcbf` 2,400, `xcbp` 1,600) |
| MIM capacitance | none | 1,500 um2 (`xcbc`, `xcbs`) |
| Supply current at tt | 30 uA | 49 uA (44.4 in `xmbi`, 4.6 in `xmbl`) |

The whole shaper now holds 4,000 um2 of MOS capacitors and 13,863 um2 of MIM capacitors. The channel draws 1.479 mA at tt on the `supply` bench (1.460 mA before).

## Regulation under overload

After the tenfold overload of `shaper_overload` the CR draws about 20 uA from `base` and then returns about 14 uA. A scratch copy of the bench's deck that also recorded the buffer gave:

| Corner | `xmbs` idle, least, most (uA) | `base` excursion (mV) | Least Vds - Vdsat of `xmbf` (mV) |
|---|---|---|---|
| tt | 42.2, 21.8, 56.4 | -4.3, +5.2 | 200 |
| ss_cold | 29.7, 10.4, 42.9 | -4.7, +7.1 | 143 |

The bias currents run at 0.7 times nominal at ss_cold, so the buffer has 30 uA there, and `xmbs` still keeps 10 uA. `bgate` moved by 0.25 mV at most and was back within 1 uV 2 us after the pulse.

## Stability

The `baseline_loop` bench (`benches/baseline_loop.py` on `benches/baseline_loop.sp`) runs the channel and opens the buffer's loop at the transconductance of `xmbs` (its return ratio): a voltage-controlled source at `base` cancels the current that `xmbs` draws for the signal on its gate, a test current takes its place, and the loop gain is gm times what returns to the gate. The script finds the shunt device in the netlist by its drain, gate and source nets, as the headroom bench does, so it runs on an extracted shaper as well. The bench also prints the closed-loop impedance at `base`.

| Corner | Phase margin (deg) | Crossover (MHz) | DC loop gain (dB) | Impedance at `base`, 1 kHz and 3 MHz (ohm) |
|---|---|---|---|---|
| tt | 79.7 | 29.7 | 65.8 | 21, 127 |
| ss_cold | 80.4 | 24.4 | 61.7 | 25, 171 |
| ff_hot | 78.9 | 36.0 | 70.4 | 20, 95 |

These figures come from `signoff sim` of the first form of the bench, which named `xmbs` in the deck, with `--corner CORNER --schematic` (row baseline_phase_margin, at least 50 degrees).

## Rows

Every run is `signoff sim signoff/lagless.toml BENCH --corner CORNER --schematic` with all cells schematic, because the drawn preamplifier core has no `range` pin on this branch.

| Row | tt | ss_cold | ff_hot | Before (tt, ss_cold, ff_hot) |
|---|---|---|---|---|
| overload_recovery (%FS) | 0.030 | 0.032 | 0.020 | 0.47 at tt |
| baseline_ready (us) | 26.7 | 29.5 | 24.7 | 23.7 to 25.9 |
| ENC (e) | 2153 | 2003 | 2337 | 2091 at tt |
| shaper_noise_share (%) | 40.9 | 46.2 | 35.4 | 41.4 at tt |
| supply_current (mA) | 1.479 | | | 1.460 |
| supply_rejection at 1 MHz (dB) | 35.7 | 33.0 | 37.9 | 38.0 at tt |
| shaper_phase_margin (deg) | 118.4 | 112.0 | 117.4 | |
| shaper_feedthrough (%) | 0.49 | 0.63 | 0.33 | |
| shaper_saturation_margin (mV) | 250 | 143 | 95 | 126 (ss_cold), 98.5 (ff_hot) |
| cr_time_constant (ns) | 70.2 | 86.2 | 54.3 | 77.4 (tt), 59.2 (ff_hot) |
| pulse peak_ns | 52.7 | 64.5 | 43.5 | |
| channel peak_ns | 52.6 | 64.6 | 43.6 | |
| inl (%FS) | 0.084 | 0.116 | 0.212 | |

The buffer and its reference give 5.9, 6.4 and 5.3 % of the output noise power at tt, ss_cold and ff_hot (32, 27 and 39 uV rms at `out`), summed from the noise bench's parts. The "before" figures are runs of the previous shaper with the same command, except baseline_ready, which is the README's (sign-off run at 2ffadd3, extracted core and DAC).
