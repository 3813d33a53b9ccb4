# Shaper: CR time constant with the buffered baseline

## Cause

In the old baseline `xrcr` (6.2 kohm) returned to `base` through `xrb` (1 kohm), and the 500 pF behind it was a short in band. The buffer removed that 1 kohm. The model bench's fitted CR time constant fell from 77.4 to 67.0 ns at tt and from 59.2 to 51.9 ns at ff_hot, 1.9 ns inside the row's lower limit of 50 ns, and the pulse bench's peaking time at tt was 52.2 ns (the README gives 52.6 ns for the channel).

## Fix

`xrcr` is 6.7 kohm. The model bench now reads 70.2, 86.2 and 54.3 ns at tt, ss_cold and ff_hot, and the pulse bench's peaking time 52.7, 64.5 and 43.5 ns. 7.2 kohm gave 73.6 and 56.8 ns at tt and ff_hot, but 53.2 ns of peaking time at tt, so the middle value was kept. Figures are from `signoff sim signoff/lagless.toml model` and `pulse` with `--corner CORNER --schematic`.
