# Preamplifier core layout

## Cause

The first GDS of the core failed DRC on two counts. The mcon arrays in the res_high_po contact heads sat 0.03 um inside met1, where Magic and KLayout want 0.06 um on two adjacent edges (met1.5, m1.5). The two followers sat more than 15 um from any substrate tap (LU.2), because the only taps were the bottom strip and the guard ring of the input device.

The extracted core also showed about 72 fF of wiring on the gain node `hg`, most of it to nodes that are ground for the signal (`y`, `vss`, `vdd`). With Cc still at 0.34 pF, the gain node would have carried about a fifth more capacitance than the schematic.

## Fix

The head contacts now keep 0.07 um from the met1 edges, and a substrate tap strip sits beside follower B and is tied to the ground rail on met3. Cc was cut from 13 x 13 um to 11.8 x 11.8 um (0.28 pF), which takes about 60 fF of the extracted `hg` wiring out of it.

`signoff run signoff/preamp.toml` then passed (Magic and KLayout DRC, netgen LVS, extraction), with the core's loop phase margin at Cd 30 pF between 73.2 deg (ff_hot) and 82.6 deg on the extracted netlist. In the whole channel, `signoff sim signoff/lagless.toml loop` on the extracted core gave 76.6 deg at tt, 76.3 deg at ss_cold and 77.2 deg at ff_hot at Cd 30 pF, against 74.8, 74.6 and 75.1 deg for the first cut's schematic.
