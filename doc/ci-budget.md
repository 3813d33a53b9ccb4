# CI budget

`.ci/run` runs `make test`: the Python tests, then `signoff run` on each configuration in `signoff/` (lagless, preamp and trimdac). Nearly all of its CPU time goes to the benches of `signoff/lagless.toml`. A bench runs once for every corner, `at` combination and mismatch sample that its rows ask for, and rows with the same bench and conditions share their runs. Each `[[fault]]` reruns its row at every corner in a patched copy of the project. The run is spread over the cores, so its wall time is about its CPU time over the number of cores.

The budget is at most 150 CPU-minutes for the whole run before the drawn cells come, aiming at 120, with room for the rows still to come. It is kept bench by bench in the table below, and a new bench or row adds its line.

## Method

We timed each bench once at tt with `signoff sim signoff/lagless.toml BENCH --corner tt -j 1` (trimdac_dnl from `signoff/trimdac.toml`), taking the user and system time of the whole command. The decks of 97fe96a (before) and of this design (after) ran at the same time, so that both met the same load on the shared machine. The CPU of one run is the command's less the netlist preparation (about 7 s, 3 s for trimdac_dnl), which a sign-off run does once for each configuration, shared over the points that the command ran (two mismatch samples for trim and comparator_offset, the plain run and two samples for trimdac_dnl). Benches that did not change were timed once, at a quieter hour. The other corners are taken at the figure of tt.

On this shared machine the same deck's CPU time moved by up to about 35 % between hours (headroom: 83 and 55 s), so the measured sum before, 286 CPU-minutes, is above the 230 of the clean-clone run at 97fe96a. The table is read as ratios: the last line scales the measured sum after by the same factor.

## Budget

| Bench | Runs (before / after) | CPU a run before (s) | CPU a run after (s) | Total before (min) | Total after (min) |
|---|---|---|---|---|---|
| trim | 48 | 154 | 94 | 123.4 | 75.4 |
| model | 6 / 3 | 491 | 335 | 49.1 | 16.7 |
| linearity | 6 | 347 | 127 | 34.7 | 12.7 |
| pulse | 9 | 103 | 17 | 15.4 | 2.6 |
| channel | 3 | 265 | 120 | 13.3 | 6.0 |
| noise | 6 | 79 | 25 | 7.9 | 2.5 |
| powerup | 6 | 53 | 15 | 5.3 | 1.5 |
| headroom | 6 | 48 | 48 | 4.8 | 4.8 |
| range_settle | 3 | 90 | 32 | 4.5 | 1.6 |
| comparator_kickback | 3 | 81 | 24 | 4.1 | 1.2 |
| shaper_overload | 3 | 58 | 22 | 2.9 | 1.1 |
| shaper_pulse | 3 | 57 | 13 | 2.9 | 0.6 |
| loop | 36 | 5 | 5 | 2.7 | 2.7 |
| trimdac_dnl | 19 | 8 | 4 | 2.4 | 1.1 |
| comparator_offset | 16 | 7 | 7 | 1.9 | 1.9 |
| powerdown | 3 | 27 | 12 | 1.4 | 0.6 |
| supply | 3 | 21 | 21 | 1.1 | 1.1 |
| sar_bench | 2 | 19 | 19 | 0.6 | 0.6 |
| shaper_cr | 0 / 6 |  | 6 | 0.0 | 0.6 |
| baseline_loop | 3 | 9 | 9 | 0.5 | 0.5 |
| startup | 12 | 2 | 2 | 0.4 | 0.4 |
| shaper_loop | 3 | 6 | 6 | 0.3 | 0.3 |
| sar_flow (routed logic, 1 run) | | | | 3.4 | 3.4 |
| preamp configuration (DRC, LVS, extraction, 6 loop runs) | | | | 0.6 | 0.6 |
| trimdac configuration, other checks (DRC, LVS, extraction, LVS fault) | | | | 0.5 | 0.5 |
| pytest | | | | 0.8 | 0.9 |
| netlist preparation, builds and copies: 3 configurations and 6 faults | | | | 1.5 | 1.5 |
| New rows (estimate): gain ratio, two 400 ns transients at Cd 10, 20 and 30 pF (9 runs, about 22 s each), and a change of range, 2 x 35 us (3 runs, about 28 s each) | | | | | 4.7 |
| Sum, measured | | | | 286 | 148 |
| Whole run, scaled to the 230 CPU-minutes of 97fe96a | | | | 230 | 119 |

The runs of a bench include its faults: `cf_left_out` and `cc2_switch_inverted` rerun the loop bench at three corners and three Cd each, `dac_copies_always_on` reruns headroom, `cmp_sense_inverted` reruns sar_bench, and `cr_cap_half` now reruns shaper_cr instead of the model bench. The noise figures still to come are printed by the noise bench and add no run.

## Where the time goes

- The trim rows' 48 searches are half of the run. A run is the 6.4 us search (about 70 %, its operating point included) and the six operating points of its two held codes (about 30 %).
- Every operating point of the channel ends in gmin stepping, about 800 Newton iterations and 3 to 4 s at tt. Operating points are now about two thirds of the model bench, all of the headroom bench, a third of the linearity bench and a third of a trim run (`doc/notes/transient-steps.md`).

## Measured on a clean clone

Two clean clones beside the project ran `.ci/run` with an empty HOME on 8 cores: at 6743e75, with the steps above, and at 77d7b51, where the decks that solve many operating points also start them near the bias core's running state (`doc/notes/transient-steps.md`) and the start-up's sense device and the output RC had changed. Nothing else ran beside the second. Beside the first, single-bench runs of the design work may have shared the machine in its first minutes.

| Run | Wall time | CPU time (user + system) | Rows' group | Faults' group |
|---|---|---|---|---|
| 97fe96a (the review's run) | 46 min 11 s | about 230 min | 1601 s | 930 s |
| 6743e75 | 23 min 45 s | 139.1 min | 1108 s | 200 s |
| 77d7b51 | 16 min 48 s | 108.6 min | 766 s | 161 s |

The time of each run in the rows' group is taken from its folder (its command file to its last file written), while eight ran at once, so a run here takes longer than alone at `-j 1`. The sums are the minutes the bench held a core.

| Bench | Runs | Seconds a run, 6743e75 | Seconds a run, 77d7b51 | Minutes, 6743e75 | Minutes, 77d7b51 |
|---|---|---|---|---|---|
| trim | 48 | 98 | 65 | 78.3 | 51.6 |
| model | 3 | 243 | 188 | 12.2 | 9.4 |
| linearity | 6 | 134 | 91 | 13.4 | 9.1 |
| channel | 3 | 118 | 88 | 5.9 | 4.4 |
| headroom | 3 | 73 | 59 | 3.7 | 3.0 |
| noise | 6 | 40 | 24 | 4.0 | 2.4 |
| range_change | 3 | 51 | 47 | 2.5 | 2.3 |
| comparator_offset | 16 | 10 | 8 | 2.7 | 2.0 |
| sar_flow | 1 | 151 | 119 | 2.5 | 2.0 |
| pulse | 9 | 16 | 12 | 2.4 | 1.7 |
| loop | 18 | 9 | 5 | 2.7 | 1.6 |
| powerup | 6 | 22 | 15 | 2.2 | 1.5 |
| gain_ratio | 9 | 9 | 8 | 1.4 | 1.2 |
| supply | 3 | 33 | 24 | 1.7 | 1.2 |
| range_settle | 3 | 26 | 22 | 1.3 | 1.1 |
| comparator_kickback | 3 | 25 | 19 | 1.2 | 0.9 |
| shaper_overload | 3 | 16 | 15 | 0.8 | 0.7 |
| shaper_pulse | 3 | 13 | 10 | 0.6 | 0.5 |
| startup | 12 | 4 | 2 | 0.8 | 0.4 |
| baseline_loop | 3 | 10 | 8 | 0.5 | 0.4 |
| powerdown | 3 | 11 | 8 | 0.5 | 0.4 |
| sar_bench | 1 | 27 | 20 | 0.5 | 0.3 |
| shaper_loop | 3 | 12 | 5 | 0.6 | 0.3 |
| shaper_cr | 3 | 6 | 5 | 0.3 | 0.3 |
| **Sum** | | | | **142.7** | **98.9** |

The trim searches are still half of the rows' group. The rest of the whole run's CPU time is the netlist preparation, pytest, the preamplifier and DAC configurations and the faults' patched copies.
