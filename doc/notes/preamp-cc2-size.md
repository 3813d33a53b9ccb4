# Low-range crossover on the extracted core

## Cause

Cc2 was first sized on the schematic, where a 27 um MIM square (about 1.5 pF) put the low range's crossover at 53.1 MHz against 49.3 MHz for the high range at tt and Cd 10 pF. On the extracted core the high range crossed over at 42.1 MHz and the low range at 51.2 MHz, 22 % higher, because the drawn wiring adds about 75 fF at `hg`. Against the whole extracted gain node (about 0.67 pF) the 27 um square was only 2.2 times it, where the fourfold feedback factor of Cf and Cf2 needs about 2.8 times. Both runs are `signoff sim signoff/lagless.toml loop --corner tt --at cd=10p,20p,30p`, with and without `--at lowgain=1`, on the extracted core and DAC.

## Fix

Cc2 is now 31 um a side (about 1.9 pF). On the extracted core and DAC the low range then crosses over at 42.3, 34.7 and 48.6 MHz at tt, ss_cold and ff_hot (Cd 10 pF), against 41.7, 35.1 and 45.7 MHz for the high range, from the same loop bench.
