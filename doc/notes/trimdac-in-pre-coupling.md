# Trim DAC wiring between in and pre

## Cause

Each bit's drain net is switched to `iout` (tied to `in`) or to `dump` (tied to `pre`) by the code. Any capacitance between two drain nets, or between a drain net and the other side, is therefore a capacitance from `in` to `pre` whenever the two bits differ, in parallel with the preamplifier's Cf of 0.2 pF. In the first drawing the five drain tracks of each array row ran side by side on met2 at 0.28 um spacing, and the extraction gave 37 fF from drain4 to drain3, 15 fF from drain3 to drain2 and 8 fF from drain1 to drain0. At code 14 about 48 fF lay across Cf.

With that layout in the channel at tt, the 1 ns half-scale pulse peaked at `out` at 6.76 mV after 52.1 ns, against 7.37 mV after 50.1 ns with the DAC's schematic. This was `signoff sim signoff/lagless.toml channel --corner tt`, run once with the DAC's `layout` key added to `signoff/lagless.toml` for that run only and once without it.

## Fix

- A grounded met2 shield now runs between every pair of tracks in a row, and a wide one covers the cascodes' drain rows, which no track crosses. The shields reach past the buses and are tied to the guard ring at both sides of the array. The row pitch grew from 5.6 to 8.0 um.
- The six buses are 2.4 um apart with a grounded met3 line between each pair, tied to the row shields.
- A grounded met3 line runs between the `iout` and `dump` buses of the switches.

Drain4 to drain3 is now 1.3 fF and drain4 to drain2 1.1 fF, and every other pair of drain nets, and `iout` to `dump`, is below 0.8 fF. In the same channel run the pulse peaks at 7.33 mV after 50.1 ns and the triangle at 10.03 mV, within 0.5 percent of the schematic (7.37 and 10.08 mV), and the search ends at the same code (14) with a 0.25 mV error. The cell grew from 9444 to 13291 um².
