# Trim search and its co-simulation harness

`trim_sar` (rtl/trim_sar.sv) finds the trim code from the MSB down. Each bit takes five clocks: the bit is set as a trial, the preamplifier settles for two clocks, clk_cmp is high for one clock, and on the fifth clock the bit is kept when cmp is low and cleared otherwise. A search is 25 clocks, 2.5 us at 10 MHz, and done rises 2.5 us after the clock edge that saw start. The code then holds until the next start. After reset the code is 16, so the DAC sits at mid-scale while the channel settles.

| Port | Direction | Description |
|---|---|---|
| clk | in | search clock, 10 MHz |
| rst_n | in | asynchronous reset, active low |
| start | in | a search begins on the first clock that finds start high after it was low |
| cmp | in | comparator output, high when `pre` is above `vref` |
| trim[4:0] | out | DAC code, 16 after reset |
| clk_cmp | out | comparator clock, high for the fourth clock of each bit |
| done | out | high from the end of a search to the next start |

## Harness

benches/sar_harness.inc defines `trim_driver`, which runs the compiled RTL (build/trim_sar.vvp from `make rtl`) in Icarus through XSPICE d_cosim. The bench drives clk, rst_n and start as analog sources, and cmp comes back from the macro. Every input passes an adc_bridge with both thresholds at vdd/2. The outputs pass dac_bridges and then sky130_fd_sc_hd__buf_2 cells powered from the bench's vdd, so the macro pins see real edges. All bridge, gate and d_cosim delays are set to 10 ps or 100 ps.

| Port | Description |
|---|---|
| clk, rst_n, start | bench sources, vdd levels |
| cmp | comparator output of the macro |
| trim4 to trim0, clk_cmp, done | buffered outputs to the macro pins |
| vdd, vss | supply of the buffers and reference of the bridges |

The include reads the deck's `vdd` parameter. The same file defines `code_driver`, which puts a fixed code (parameter `code`) on the same kit buffers and holds clk_cmp low, for decks that hold a code found by an earlier search. `model_trim_driver` is `trim_driver` with the bridges on the pins and no buffers, for runs on the channel model that load no kit (the trim procedure outside signoff).

## Checks run

A scratch deck replaced the macro with a behavioural DAC (4.5 mV a step from 0.5 V) and comparator, with vref half a step above the target code. The target searches were run through `signoff sim` at tt and the held case at ss_cold and ff_hot, each in about 3.5 s of CPU. The first two rows were also run directly in ngspice with the tt models (at 1.8 V, and target 25 at 1.7 V).

| Case | Result |
|---|---|
| targets 0, 7, 16, 25, 31 | each search ends on its target, done at 2.851 us |
| code before the first clock | 0, then 16 from the first rising clk with rst_n low |

## Restarting Icarus

A second analysis in the same ngspice run (`tran`, then `alter` of sources that held the code through XSPICE gates, `option temp`, and `tran` or `op` again) sets the pins correctly at the new temperature. It cannot restart Icarus, however. d_cosim reports "mismatched XSPICE/co-simulator input counts: 4/0", the SAR outputs stay at 0, and `signoff` counts the message as an ngspice error, so the run is void. `reset` before the second analysis changes nothing. A `stop` and `resume` keeps Icarus running but leaves the devices at the first temperature.

We therefore run the search at 27 C and the held analysis as two ngspice runs of one command bench (benches/held_code.py). The held deck drives the pins from `code_driver` and has no d_cosim instance. Both decks place the channel first, so that a mismatch sample draws the same values in both runs.

## Other pitfalls

- Icarus only accepts the SystemVerilog source with `-g2012`.
- An adc_bridge reads unknown between in_low and in_high. Icarus counts a 0 to x to 1 clock as two rising edges, so both thresholds are placed at vdd/2.
- Icarus 13 can return 1 from `$isunknown` of a concatenation of known bits. The reset test counts unknowns through the reduction operator instead (`doc/notes/logic-bench.md`).
- Icarus sees no falling edge of rst_n at time zero. The reset takes effect on the first rising clk, and before that d_cosim drives every output at 0.

The figures above are schematic simulations in scratch decks of this cell, run while it was designed, not in a sign-off run.
