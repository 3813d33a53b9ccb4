# Trim DAC reference kick from the drain tracks

## Cause

Every unit's gate hangs on `iref`, which the sixteen reference units hold with a gm of only about 20 uS at 27 C. When the code changes, the steered bits' drain nets swing by the 0.2 V between `iout` and `dump`. In the first drawing the met2 track of `iref` ran beside the track of bit 4 along every row of the array, and the extraction gave 91 fF from drain4 to `iref` and 25 fF from drain3. At ss_cold `iref` dipped by 1.4 mV at the change from code 15 to 16, was still 0.74 mV low 200 ns later and 0.16 mV low after 1 us, which in weak inversion is up to 3 percent of the current. These values of `iref` come from a scratch copy of the DNL bench that also measured `v(iref)` around that code change.

The DNL bench showed it first, as a figure that depended on how long each code was held. On the extracted layout at ss_cold, 1 us per code gave a worst DNL of 0.090 LSB, 2 us gave 0.019 LSB and 4 us gave 0.0016 LSB. The schematic gave 0.0016 LSB at 1 us (`signoff sim signoff/trimdac.toml trimdac_dnl --corner ss_cold --at period=1u`, with and without `--schematic`).

## Fix

The `iref` track is now the lowest in each row, with a grounded met2 shield above it, and the drain tracks follow above it. That alone brought drain4 to `iref` down to 36 fF and the worst DNL at ss_cold to 0.014 LSB at 1 us per code. A met1 vss plate between the sinks' gate poly and the drain tracks was also tried and changed nothing that the bench could resolve, so it was left out. The shields that were then added between all tracks (see the note on wiring between `in` and `pre`) took drain4 and drain2 to `iref` down to about 9 fF each.

In the final layout `iref` moves by at most 0.1 mV in the first microsecond after the change from code 15 to 16 at ss_cold. The worst DNL at ss_cold is 0.031 LSB with 1 us per code, 0.0067 LSB with 2 us and 0.0006 LSB with 4 us. The DNL bench holds each code for 2 us and averages the last quarter of it.
