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
