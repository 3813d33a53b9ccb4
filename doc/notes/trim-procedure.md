# Trim procedure

## Design

The tester's procedure is `python3 -m lagless.trim` (`make trim`, with `TARGET=` in volts, 0.629 V by default). One run does what the tester does on a part:
- the supply ramps from zero and is up at 1 us
- the clock starts at 13 us and rst_n is released at 14 us
- vref is set 2.25 mV (half the nominal 4.5 mV step) above the target, through 1 kohm
- start rises at 15 us, 14 us after the supply, and `trim_sar` runs in Icarus through d_cosim at 27 C
- at 18 us the code is read on the trim pins, and `pre` is averaged over the last 0.2 us

It prints one line for the tester's log, for example:

```
target 0.6290 V  code 16  pre 0.6302 V  error +1.21 mV  ok
```

The error is `pre` minus the target. A search that ends on code 0 or code 31 is reported as `out of range`, because the code the part needs may lie beyond the DAC, and such a part must be rejected. A search that has not finished by 18 us, or a read-back that is missing or cannot be parsed, ends the procedure with exit status 1 and no line.

## Model and transistors

By default the procedure runs on the channel model (build/lagless_channel.osdi) at 1.8 V, with the search logic's bridges on the pins (`model_trim_driver`), so it loads no kit. The run folder is build/trim.

With `--transistors` it runs inside signoff as the command bench `trim_procedure`, which reads the corner's models and netlists through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and drives the pins through kit buffers (`trim_driver`). `make trim TRANSISTORS=1` runs it at `CORNER` (tt by default) and passes the target as `--at target=`. The bench prints `code`, `pre_v`, `error_mv` and `out_of_range` at each corner. No row of the specification judges them, because the trim rows are carried by the trim bench.

## Results

Target 0.629 V unless stated.

| Run | Code | pre | Error | Verdict | Time |
|---|---|---|---|---|---|
| model | 16 | 0.6290 V | +0.00 mV | ok | 2 s |
| model, 0.604 V | 10 | 0.6020 V | -2.00 mV | ok | 2 s |
| model, 0.654 V | 22 | 0.6560 V | +2.00 mV | ok | 2 s |
| model, 0.550 V | 0 | 0.5570 V | +7.00 mV | out of range | 2 s |
| model, 0.710 V | 31 | 0.6965 V | -13.50 mV | out of range | 2 s |
| transistors, tt | 16 | 0.6302 V | +1.21 mV | ok | 85 s |
| transistors, ss_cold | 13 | 0.6310 V | +1.98 mV | ok | about 100 s |
| transistors, ff_hot | 18 | 0.6281 V | -0.91 mV | ok | about 100 s |
