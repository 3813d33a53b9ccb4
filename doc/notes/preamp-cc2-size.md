# Size of Cc2

## Cause

Cc2 was first sized on the schematic, where a 27 um MIM square put the low range's crossover at 53.1 MHz against 49.3 MHz for the high range (tt, Cd 10 pF). On the extracted core and DAC the low range crossed over at 51.2 MHz and the high range at 42.1 MHz, 22 % apart (`signoff sim signoff/lagless.toml loop --corner tt --at cd=10p,20p,30p`, with and without `--at lowgain=1`). Growing Cc2 to 31 um matched the two, but most of the gap was in the high range, which the drain of Cc2's plate was slowing (`doc/notes/preamp-cc2-plate-drain.md`). Once that drain was cut down, the high range crossed over at 50.0 MHz and the 31 um Cc2 left the low range 16 % below it.

## Fix

Cc2 is 28 um a side (about 1.6 pF), taken between the 27 and 31 um runs. On the extracted core and DAC the two ranges now cross over within 4 % of each other at every corner and Cd.

| Corner | Cd | High range | Low range |
|---|---|---|---|
| tt | 10 pF | 50.2 MHz | 48.7 MHz |
| tt | 30 pF | 21.7 MHz | 21.9 MHz |
| ss_cold | 10 pF | 41.6 MHz | 39.9 MHz |
| ss_cold | 30 pF | 18.0 MHz | 18.1 MHz |
| ff_hot | 10 pF | 55.9 MHz | 56.0 MHz |
| ff_hot | 30 pF | 24.2 MHz | 25.1 MHz |
