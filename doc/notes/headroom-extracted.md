# Saturation margins on the extracted core

## Cause

The headroom bench read each device's Vds and Vdsat as `@m.xdut.xpre.xm1...`, the schematic's instance names. Magic's extraction names devices by number and splits every finger into its own device, so the bench could not run once the drawn core replaced the schematic.

## Fix

The bench is now a command (`benches/headroom.py`). It reads the netlist that the run simulates, takes for each signal-path device the first instance whose drain, gate and source are the schematic's (so a finger in the schematic's orientation), and probes that instance. The search and the margin arithmetic are in `lagless/headroom.py` with their tests. On the extracted core the smallest margin is the load (`xmp4`): 37.3 mV at tt, 26.6 mV at ss_cold and 50.2 mV at ff_hot, from `signoff sim signoff/lagless.toml headroom --corner CORNER`.
