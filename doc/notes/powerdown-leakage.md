# Power-down: switches, leakage and the current bench

## Design

With `pd` high every bias current of the channel stops. The bias core's gates go to their off rails (`ngate` to vss, `pgate` to vdd), which also turns off every copy on `pgate`. The start-up's pull-up stack has its gates on `pd`, so its 180 nA stops too, and `kick` is held low so that `xkick` cannot pull `pgate` against its switch. On release the stack turns on with `ngate` still low, so the core starts exactly as it does on a supply ramp.

`preamp_bias` pulls every mirror gate and filter node to its off rail. Each cell that needs `pd` inverted holds its own inverter.

| Node | Switch | Off rail | Gate it sets |
|---|---|---|---|
| `ngate` | xnoff, NMOS 0.42/1 | vss | bias core NMOS |
| `pgate` | xpoff, PMOS 0.42/1 | vdd | bias core PMOS, `ipre`, `ishp`, `idac` |
| `kick` | xkickoff, NMOS 0.42/1 | vss | start-up kick |
| `ibias`, `vsink` | NMOS 0.42/1 | vss | mirrors, follower sinks |
| `rc1`, `rc2` | NMOS 0.42/1 | vss | input cascodes |
| `vbp`, `vbpf`, `vbpc` | PMOS 0.42/1 | vdd | load and its cascode |
| `vbi`, `vbif` | PMOS 0.42/1 | vdd | injector |

The switches are long and narrow, because nothing drives against them in power-down and their leakage must not move the 300 kohm filter nodes in normal operation. The inverters use 0.5 um channels for leakage. `cmp` comes from a NOR of `qb` and `pd`, so it is low in power-down whatever the latch holds and whatever `clk_cmp` does.

## Measured

Supply current 500 us to 550 us after `pd` rises through 1 kohm, from the channel at its operating point, with the share of each block from a scratch copy of the bench that feeds each block's vdd through its own zero-volt source (schematic, `benches/powerdown.sp` run by `signoff sim` through a scratch configuration that includes `signoff/lagless.toml` and adds the bench, which has no row of its own yet). `cmp` was high before `pd` rose and is 0 mV in power-down at every corner.

| Corner | Total (uA) | Preamplifier core | Trim DAC | Comparator | Shaper | Bias cells |
|---|---|---|---|---|---|---|
| tt | 0.012 | 0.0034 | 0.0012 | 0.0009 | 0.0068 | 0.0001 |
| ss_cold | 0.009 | 0.0027 | 0.0000 | 0.0000 | 0.0061 | 0.0000 |
| ff_hot | 1.53 | 0.750 | 0.357 | 0.407 | 0.009 | 0.003 |

At ff_hot the current is off-state leakage of devices whose gates are already at their off rails:
- the injector (xminj, 280/1 low threshold) passes 0.75 uA at Vgs = 0 into `d1`, and `xm1` carries it to vss because `in` has floated up to about 1.9 V,
- the DAC's ten minimum-length switch drivers pass 0.36 uA,
- the comparator's short-channel devices (tail xmt 16/0.15 about 0.08 uA, clock inverters, latch and output stage) pass 0.41 uA.

The last two are the same in normal operation. The shaper's share at tt and ss_cold comes from its mirror gate, which floats near the PMOS threshold once `ishp` stops (1.13 V at tt 120 us after `pd` rose) and keeps drifting towards vdd. It fell from 39 nA at 100 us to 7 nA at 500 us at tt.

In power-down from the running state `hg` is left near vdd, follower A lifts `pre` and `in` follows through Rf. A scratch copy of the core with an NMOS from `hg` to vss on `pd` cut the core's share at tt from 3.4 to 1.2 nA and left ff_hot at 0.75 uA, because the injector's own off-current does not depend on `xm1`. Only a switch in the injector's source would stop it, at the cost of headroom across xrsinj, and 0.75 uA is within the limit.

Without the `preamp_bias` switches (that cell as it was, the bias cell's switches in place) the same bench read 0.060 uA at tt and 1.58 uA at ff_hot, because the floating nodes drift only slowly towards their rails.

## Cause

The first runs of the current bench showed `i(vdd)` alternating between -2.7 and +2.8 uA from one time step to the next in power-down at tt, with a mean of 0.06 uA. The trapezoidal integration rings on the currents of the large MOS filter capacitors once the steps grow to the 0.2 us limit, so a mean over a window depended on the number of steps in it.

## Fix

The bench integrates with `method=gear`, which does not ring, and `i(vdd)` then falls smoothly.

## Release

The bias current 20 us after release is 1.000 of its operating-point value at tt, ss_cold and ff_hot for ramps of 20 ns, 2 us and 1 ms (`signoff sim signoff/lagless.toml startup --corner CORNER --at release=1`, and `release=0` for the plain ramps, schematic). `out` is within 1 % of full scale of its baseline 22.8, 24.1 and 22.1 us after release at tt, ss_cold and ff_hot (`powerup --at release=1`, schematic), against 24.5, 25.9 and 23.7 us from the start of the plain 2 us ramp. After 200 us in power-down from the running state, a scratch deck read 20.2, 20.0 and 20.5 us.
