# Comparator offset and kickback

## Design

The comparator is a StrongARM with a PMOS input pair, whose tail switch ties the pair's sources to vdd while `clk` is high. Both latch outputs drive equal inverters, and the inverters set a NAND latch, so `outp` holds between decisions. Each input passes a local filter of 5 kohm and 4 pF before its gate.

| Device | Size | Reason |
|---|---|---|
| xm1, xm2 (pair) | pfet_01v8, 64 x 1 um | 0.73 mV threshold sigma each, 1.04 mV for the pair |
| xk1, xk2 (kickback copies) | pfet_01v8, 64 x 1 um | gate charge equal to the pair's |
| xm3, xm4 | pfet_01v8, 8 x 0.5 um | latch mismatch is divided by the pair's gain |
| xm5, xm6 | nfet_01v8, 4 x 0.5 um | as xm3 and xm4 |
| xb1, xb2 (buffers) | 2 / 0.42 um | threshold near 1 V |
| xmt (tail) | pfet_01v8, 16 x 0.15 um | |

The kickback copies have their source and drain on `kclk`, a clock in phase with `clkb`. A copy holds a channel while the pair has none, and loses it as the pair's channel forms, so the charge on `gp` and `gn` changes little at either clock edge. The `kclk` inverter rises fast and falls slowly, because the reset empties the pair's channel within a nanosecond while in evaluation the channel forms over a few ns as the drains rise.

## Offset of the first cut

The first cut's trim searches pointed at an offset sigma near 3 mV. The comparator alone gave 4.05 mV over 16 samples at tt, from -7.7 to 6.3 mV. The cause is the pair, not the latch. The kit gives pfet_01v8_lvt a threshold matching constant of 10.9 mV um, nearly twice that of pfet_01v8 (5.9 mV um), so the 24 um2 low-threshold pair alone had 3.1 mV of sigma. The pair is now standard-threshold and 64 um2.

A standard-threshold pair of 32 x 2 um did not resolve within the 100 ns clock phase at ss_cold: its drains rose to only 1 V. At 64 x 1 um with the same area it resolves at 27 C at every corner over the whole vref range, where every trim runs.

The standard-threshold pair gives up common-mode range at -40 C. At ss_cold it resolves in about 51 ns at 0.63 V and 90 ns at 0.66 V, and never at 0.68 V or 0.70 V, where the first cut's low-threshold pair still worked (comparator-input-pair.md). `pre` sits near 0.66 V at code 16 at ss_cold, so the comparator must not be used for a search below 27 C. The trim procedure already runs only at 27 C. A low-threshold pair that met the offset would need about 200 um2 a device, with three times the kickback charge.

## Kickback

The first cut moved `pre` by 1.14 mV at a decision at tt, against a bound of 1 mV. With the larger pair and copies clocked by `clkb` it still moved 1.08 mV, because the copies switch at once while the pair's channel forms over a few ns. A slow `kclk` inverter (1 and 2 um wide, 0.5 um long) gave 0.73 mV at tt but 2.23 mV at ff_hot, where the reset empties the pair much faster than the slow clock filled the copies. The asymmetric `kclk` inverter (fast rise, slow fall) meets the bound at every corner, with least margin at ff_hot.

## Hysteresis

The first cut repeated its previous decision for 0.5 mV at ff_hot. Its SR latch was driven from the latch nodes directly, and the gate charge that it presents depends on the state it holds, which is the likely cause. The buffers now load both latch nodes equally in every state. The hysteresis at ff_hot is below the 0.25 mV ramp step at nominal, and at most 0.29 mV beyond one step over 100 samples at tt.

## Testbenches

`benches/comparator_offset.sp` drives `inp` through 500 ohm and `inn` through 1 kohm at 0.63 V, with the clock from a kit buffer, 100 ns high every 500 ns. `inp` ramps through +-6 mV in 0.25 mV steps, up and then down, and the offset is the mean of the two flips. At the default reltol of 1e-3 the simulator's error on the inputs exceeded 0.5 mV and the decisions near the threshold scattered, so the bench sets reltol to 1e-4. `benches/comparator_kickback.sp` holds the channel at code 16 with the clock running and takes the largest excursion of `pre` over one decision.

## Results

| Figure | tt | ss_cold | ff_hot | Command |
|---|---|---|---|---|
| Offset sigma, 100 samples | 1.06 mV | | | `make comparator-offset` |
| Offset worst, 100 samples | -3.25 mV (sample 1) | | | as above |
| Failed samples | none | | | as above |
| Offset mean, 100 samples | -0.18 mV | | | as above |
| Offset at nominal | 0.00 mV | -0.39 mV | 0.00 mV | `signoff sim signoff/lagless.toml comparator_offset --corner CORNER --samples 0` |
| Kickback into `pre` | 0.64 mV | 0.36 mV | 0.91 mV | `signoff sim signoff/lagless.toml comparator_kickback --corner tt,ss_cold,ff_hot` |

The 100-sample run used `-j 1`, and `lagless.offset` wrote the summary to `build/comparator_offset.txt`. The ss_cold common-mode limits come from scratch decks of the cell at 0.63, 0.66, 0.68 and 0.70 V (the last also as `signoff sim signoff/lagless.toml comparator_offset --corner ss_cold --samples 0 --at common=0.7`, which found no flip). The ss_cold offset at nominal comes with a negative hysteresis of about 0.4 mV (the up ramp flips first), which we have not explained. The trim never runs at -40 C. The first cut's offset comes from `signoff sim signoff/lagless.toml comparator_offset --corner tt --samples 16` on that cut, with an earlier form of the bench (+-8 mV in 0.2 mV steps), and its kickback from the same kickback command at tt. All figures are schematic.
