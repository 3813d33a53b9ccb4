# Shaper: noise of the baseline reference

## Cause

The first reference set `base` as the reference current times a resistor (5 uA in 160 kohm), which gave a baseline that rose with temperature and left the amplifier plenty of headroom. It also made `base` follow every relative change of the current with 0.8 V, so the 1/f noise of the bias core and of the shaper's mirrors reached `out` unshaped from 1 Hz. The noise bench gave 5350 e at tt, led by the 1/f noise of `xmbl`, `xmb0`, `xmb1` and `xmb2` (84, 74, 69 and 59 uV at `out`).

With a diode reference at the old diode's current density the noise fell to 2192 e at tt, but the shaper's share was 50.8 % at ss_cold (limit 50 %). The buffer and reference then gave about 9 % of the output noise power there, led by the kT/C of the buffer's gate filter (`xrbp`, 1.9 %), the 1/f noise of the replica `xmbr` (4/2 um, 1.5 %) and the follower's channel noise (1.1 %).

## Fix

- The reference is a diode (`xmbd`), so `base` moves by about Vov/2 times a relative change of current (1.8 mV for a 1 % step of `ibias` in a scratch operating point at tt, 1.5 mV with the old 30 uA diode).
- `xmbf` is 72/2 um, for a higher gm against its own noise and that of `bpgate`.
- `xmbr` is 16/4 um and `xmbl` 40/8 um, for less 1/f noise.
- The shaper's NMOS bias mirrors `xmb0` and `xmb1` are 8/16 um (4/8 before), because the bias's own noise reaches `base` through the reference.
- `xcbp` is 13 pF (10 pF before).

The share is now 40.9, 46.2 and 35.4 % at tt, ss_cold and ff_hot, with 2153, 2003 and 2337 e. Every figure is from `signoff sim signoff/lagless.toml noise --corner CORNER --schematic`, with the parts summed from the run's `noise_parts.raw`.

The 1/f noise of the bias core (`xbias.xn1`, `xbias.xp2`) still reaches `out` through the reference, a little more than with the old 30 uA diode (37 against 31 uV at `out` from `xn1` at tt). A weak-inversion diode would cut it, but at a Vgs too low for the amplifier's input pair at ff_hot.
