# Preamplifier core layout with the low range

## Cause

The first GDS with the low-range devices failed DRC and LVS in `signoff run signoff/preamp.toml`. The substrate tap strip added under Cc2 ended 0.6 um from the old strip, which left 0.35 um between their psdm implants (KLayout psdm.1, 0.38 um). The met4 bridges between the three Cf2 units, and the fb and fl straps to the feedback switch, were drawn to the capm edge, while the top plate stops 0.3 um inside it, so they sat 0.2 um from the plates (met4.2, met4.5b). With those gaps `fl` and `fb` were open, and LVS found the switch and Cf2 unconnected.

## Fix

The new tap strip ends 1.2 um from the old one, and the bridges and straps start on the top plates' edges. `signoff run signoff/preamp.toml` then passed: zero DRC errors in Magic and KLayout, LVS match, and the core's loop rows at the three corners.
