# Shaper: supply rejection through the baseline buffer

## Cause

With the buffer's current source `xmbi` on `pgate`, the supply bench gave 28.7 dB of rejection at `out` at 1 MHz at tt (38.0 dB with the old baseline). `pgate` follows vdd to within about 5 % at 1 MHz, so the current of every PMOS on it moves with the supply. In the buffer that current flows through `xmbf`, and `base` moves by its change over gm of `xmbf`, about -32 dB of the supply. The reference leg has the same error, but its filter (`xrbf`, `xcbf`) takes it down to -43 dB at `bgate`. The old baseline leg ran into 500 pF, which hid it.

## Fix

The gate of `xmbi` is filtered towards vdd: `xrbp` (200 kohm) from `pgate` to `bpgate`, and `xcbp` (13 pF PMOS capacitor) from `bpgate` to vdd. At 1 MHz `base` now carries -49 dB of the supply (scratch AC run at tt), and `out` is limited by the amplifier itself. The rows read 35.7, 33.0 and 37.9 dB at tt, ss_cold and ff_hot (`signoff sim signoff/lagless.toml supply --corner CORNER --schematic`).

`xrbp` was 500 kohm at first. Its kT/C does not depend on it, but the 6.7 us time constant slowed the buffer's return from power-down (`doc/notes/shaper-power-down.md`).
