# Shaper: power-down

## Design

`pd` high pulls every mirror gate and filter node of the shaper to its off rail: `ibias`, `mirror`, `x`, `bgate` and `bshunt` to vss by NMOS switches, and `pgate` and `bpgate` to vdd by PMOS switches driven from the cell's own inverter (`pdb`). No current can then flow even when the bias leaves `ibias` floating near a threshold. The switches are 0.42 or 1 um wide and 0.5 um long, for low leakage on the filter nodes while `pd` is low. If the bias keeps running, the switch on `ibias` sinks the bias's 10 uA.

On release the shaper starts as on a supply ramp. `bgate` charges through `xrbf` on `xcbf` and `bpgate` through `xrbp` on `xcbp`, and `out` follows `base` at unit gain.

## Release time

A scratch copy of `benches/powerup.sp` held the supply and stepped `pd` from 1 to 0 at 20 us, judged by `lagless.settle` (the bias and the preamplifier keep running on this branch). With `xrbp` at 500 kohm, `out` was within 1 % of full scale of its baseline 37.8 us after release at tt, because `bpgate` settled with 6.7 us and the follower's Vgs followed it. With 200 kohm:

| Corner | After release (us) | After a 2 us supply ramp, `powerup` (us) |
|---|---|---|
| tt | 25.3 | 26.7 |
| ss_cold | 28.1 | 29.5 |
| ff_hot | 23.3 | 24.7 |

The release runs use `signoff sim` on a configuration under `build/` that includes `signoff/lagless.toml` and adds the scratch deck, with `--schematic`. The power-up runs are `signoff sim signoff/lagless.toml powerup --corner CORNER --schematic`. The supply current with `pd` high was not measured, because the bias cell's power-down is not on this branch.
