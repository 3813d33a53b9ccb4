# Trim search logic bench and reset test

## Design

The logic bench `sar_bench` is one command bench (benches/sar_bench.py) with three runs. It prints `failures`, the sum of every failed check in the reset test and on the model, and `unknown_outputs` from the reset test. It exits non-zero when Icarus or ngspice fails or a figure cannot be read. The logic does not depend on the analog corner, so both rows are judged at tt only.

The reset test (benches/sar_reset_tb.sv, built by `make rtl` as build/sar_reset_tb.vvp) runs `trim_sar` in Icarus with nothing initialised. The clock runs for three cycles with every output unknown before rst_n is asserted between two clock edges. From then on, every falling clock edge counts an unknown (x or z) on trim, clk_cmp or done. The comparator of the testbench latches `pre > vref` on the rising clk_cmp, with pre = 0.557 V + 4.5 mV × code.

The model run first reads `pre` at each of the 32 held codes from operating points of the channel model (benches/sar_codes.sp). The searches then run in one 109 us transient (benches/sar_bench.sp), `trim_sar` in Icarus through `trim_driver` and its kit buffers, against the channel model. Each search has a slot of 3.2 us. vref steps at the beginning of the slot and start rises 200 ns later, between clock edges. `lagless.sar` reads the pins every 10 ns.

Both runs search the same 34 targets, in this order:
- one below the DAC's reach, two steps under `pre` at code 0
- 32 targets evenly spaced from 0.604 V to 0.654 V, both ends included
- one above the DAC's reach, two steps over `pre` at code 31

vref is set 2.25 mV above each target, as the tester does.

| Check | Reset test | Model run |
|---|---|---|
| trim, clk_cmp and done after reset | 16, 0, 0 in reset and after it | |
| in-range code | exactly the nearest code | within one code of the nearest |
| out-of-range code | 0 and 31 | 0 and 31 |
| done | rises once a search | rises once a search, never before the first start |
| code held | for 6 clocks after done, with clk_cmp low | from done to the next start |
| comparator clocks | 5 a search | |
| reset in a search | back to 16 with done low, no search until the next start | |

The model's comparator is continuous, so the model run judges within one code to allow for a target near the midpoint of two codes.

## Results

`signoff sim signoff/lagless.toml sar_bench --corner tt` takes 24 s and prints `failures = 0` and `unknown_outputs = 0`. On the model every search ends on its nearest code: 10 at 0.604 V, 16 at 0.629 V, 22 at 0.654 V, and 0 and 31 beyond the ends.

## Planted fault

tests/faults/cmp_sense_inverted.patch clears the trial bit when cmp is low. In a scratch copy the bench prints `failures = 69` (35 in the reset test and 34 on the model), and every search ends on code 0 or code 31.

A search with one settle clock fewer passes both runs. Neither comparator models the settling of `pre`, which takes about 0.13 us at Cd 30 pF, so a second settle clock is margin that this bench cannot judge. The trim bench on transistors carries the settling.

## Icarus pitfall

Icarus 13 returned 1 from `$isunknown` of a concatenation whose bits were all known ({5'b11111, 1'b0, 1'b1}), which counted unknown outputs after a search that ended on code 31. The testbench finds x and z through the reduction instead (`(^{trim, clk_cmp, done}) === 1'bx`).
