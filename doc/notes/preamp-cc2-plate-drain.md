# Operating point of the Cc2 plate drain at -40 C

## Cause

The plate between Cc2 and its switch needs a weak path to vss in the high range, or it keeps the charge that a power-down or an overload leaves on it. The first drain was an nfet_01v8 of 0.42/20 with its gate on `vsink`. At ss_cold every low-range loop run failed before the AC analysis: ngspice reported a singular matrix at the drain node of that device, gmin and source stepping failed, and so did the transient operating point (`signoff sim signoff/lagless.toml loop --corner ss_cold --schematic --at lowgain=1 --at cd=10p,20p,30p`). The 0.42 um bins of the kit's models fail BSIM4's parameter check at -40 C, as the 0.42/20 pfet does.

## Fix

With a 1/20 drain the same loop runs converged at ss_cold, with 83.5, 80.1 and 76.3 degrees at Cd 10, 20 and 30 pF on the schematic core (with the first Cc2 of 27 um). The drawn cell uses 2/20, which gives the layout's source and drain buses room on the finger, and its low-range runs at ss_cold converge on the extracted core too.
