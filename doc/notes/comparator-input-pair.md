# Comparator: input pair at high common mode

## Failure

With standard-threshold PMOS inputs (bulk at vdd), the comparator never resolved at ss_cold with 0.7 V common mode. The pair's threshold with body effect at -40 C left too little gate drive from a 1.7 V supply, and neither latch side rose within the clock phase. We changed the pair to pfet_01v8_lvt of the same size (24 x 1 um), which resolves every case below.

## Results

These results are from the comparator before its input filters were added (comparator-kickback.md).

Inputs were driven through 1 kohm each, with outp loaded by 22 fF and a 10 MHz clock high for 100 ns every 500 ns. Each case alternates the sign of the input difference, so a decision that copies the previous one fails.

| Corner | Common mode | 0.5 mV both signs | Mismatch-free offset | Decision time | Idle current |
|---|---|---|---|---|---|
| tt | 0.2, 0.45, 0.7 V | correct, held | below 5 uV | 1.0 ns | 1 nA |
| ss_cold | 0.2, 0.45, 0.7 V | correct, held | below 5 uV | 1.7 to 1.9 ns | below 0.1 nA |
| ff_hot | 0.2, 0.45, 0.7 V | correct, held | 0.1 to 0.2 mV of hysteresis at 0.45 V | 0.7 ns | 0.3 to 0.6 uA |

Decision time is taken from the clock edge to outp crossing half the supply. At ff_hot the comparator repeats its previous decision for differences up to 0.1 mV, which is small against the 4.5 mV trim step but is not yet explained. The idle current at ff_hot is leakage of the low-threshold devices.

The clock edge kicks both inputs by 60 to 400 mV for well under 1 ns through a 1 kohm source, almost entirely in common mode. We have not yet measured the differential part or the kick on the real preamplifier output.

The figures above are schematic simulations in scratch decks of this cell, run while it was designed, not in a sign-off run.

## Later change

The pair is now pfet_01v8 of 64 x 1 um, because the low-threshold pair's matching set an offset sigma of about 4 mV (comparator-offset.md). With it the comparator no longer resolves at ss_cold above about 0.66 V common mode, so searches run only at 27 C.
