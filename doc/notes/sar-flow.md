# Trim search through the stock flow

`trim_sar` goes through the kit's stock OpenROAD-flow-scripts flow on sky130hd by one script, `flow/run.sh WORK_DIR`, which `make flow` runs into build/flow and the bench `sar_flow` runs in its own folder. The flow repairs setup at the slow Liberty corner and hold at the fast one. The script then times the routed layout again, one corner to an OpenROAD session, with a 5 % derate on cells and nets (0.95 early, 1.05 late), and reads the router's final DRC report.

| Setting | Value |
|---|---|
| Clock | clk, 100 ns (10 MHz), uncertainty 0.2 ns for setup and 0.05 ns for hold |
| Slow corner | sky130_fd_sc_hd__ss_100C_1v60, setup and recovery |
| Fast corner | sky130_fd_sc_hd__ff_n40C_1v95, hold and removal |
| Port budget | 20 ns (max) and 0 ns (min) for every input but clk and every output |
| Drivers and loads | sky130_fd_sc_hd__buf_2 on the inputs, 20 fF on the outputs |
| Die | 60 x 60 um, core 48.8 x 49.0 um |
| Flow's hold margin | 0.1 ns |
| Router seed | OR_SEED = 7 |

The port budgets count from the registers' mean clock arrival (`at_mean_arrival` of signoff's sdc.tcl), which exists only once the tree is built. The stock CTS step therefore skips its timing repair, and `flow/post_cts.tcl` reads the SDC again with the tree built and repairs there. The stock step has dropped SDC_FILE by then, so the path comes as SAR_SDC_FILE.

The script makes a short TMPDIR of its own under /tmp and removes it at the end, because Yosys's abc hangs under a long TMPDIR when TERM is unset or dumb. HOME is a folder of the run.

## Results

| Figure | Value |
|---|---|
| Worst setup slack, slow corner | 77.91 ns, recovery of rst_n at trim[4] |
| Worst hold slack, fast corner | 0.092 ns, start to start_last |
| Detailed-route violations | 0 (22 after the first iteration, 0 after the fourth) |
| Die area | 3600 um2 |
| Cell area, fill excluded | 1002 um2, 42 % of the core |
| Cells | 119: 17 flip-flops, 55 gates, 4 clock buffers, 13 buffers from repair, 30 taps |
| Wall time on 2 cores | about 100 s for the flow and 2 s for the two timing sessions |

Two runs gave the same figures and the same picture. Yosys encodes `phase` one-hot, so the netlist has 17 flip-flops for the 15 bits of state in the RTL.

Hold is the smallest figure. The flow repairs hold to 0.1 ns without a derate, and the derate takes a little of that back on the start input. Both corners use the platform's single OpenRCX rule set, which is nominal, so the derate on nets is the only allowance for the wiring's spread.

![routed trim search](../plots/trim_sar_routed.png)
