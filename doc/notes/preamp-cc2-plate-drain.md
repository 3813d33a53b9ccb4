# Drain of the Cc2 plate

## Cause

The plate between Cc2 and its switch needs a weak path to vss in the high range, or it keeps the charge that a power-down or an overload leaves on it. It failed twice.

The first drain was an nfet_01v8 of 0.42/20 with its gate on `vsink`. At ss_cold every low-range loop run failed before the AC analysis: ngspice reported a singular matrix at the drain node of that device, and gmin stepping, source stepping and the transient operating point all failed (`signoff sim signoff/lagless.toml loop --corner ss_cold --schematic --at lowgain=1 --at cd=10p,20p,30p`). The 0.42 um bins of the kit's models fail BSIM4's parameter check at -40 C.

The second, 2/20, converged but loaded the high range. With the plate at vss the device sits at Vds = 0 with its channel formed, so about half of its 40 um2 of gate capacitance hangs on the plate, and through Cc2 on `hg`. On the schematic the high range's crossover at tt and Cd 30 pF fell from 24.0 to 21.0 MHz. On the extracted core and DAC the high range kept 73.3 to 80.8 degrees over Cd 10 to 30 pF and the corners with a 31 um Cc2 (`loop` bench), and the whole channel's peaking time at tt rose to 54.1 ns against the 55 ns limit (`channel` bench, extracted core and DAC).

## Fix

The drain is now 0.55/8, a tenth of the gate area, with its two contact columns wired on met1 because the finger is too narrow for the two buses. On the extracted core and DAC the high range now keeps 76.1 to 82.3 degrees over Cd 10 to 30 pF and the three corners, and the channel peaks 53.1 ns after the pulse at tt, from the same benches.
