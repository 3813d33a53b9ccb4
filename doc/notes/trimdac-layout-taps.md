# Trim DAC layout taps

## Cause

The first drawing of the DAC had substrate taps only in the guard ring around the 9 x 9 unit array and the ring around the switches. Magic's DRC reported 144 places where an n-diffusion lay more than 15 um from a p-tap (LU.2), all in the inner rows of the array, which is about 157 um wide and 50 um tall. It also reported 40 places on the n-tap under each driver slice's vdd rail (licon.7), where the 0.35 um tap enclosed its contacts by only 0.09 um on both long sides. The kit's KLayout deck reported neither, since it has no latch-up rule.

## Fix

Every row of the array now has a p-tap strip under its vss rail, with its own contacts to the rail, and the array's nsdm is drawn row by row so that it never overlaps the strips' psdm. No n-diffusion is now more than about 5 um from a tap. The n-tap under each vdd rail is 0.41 um tall, which gives 0.12 um of enclosure. Magic and KLayout then reported no violation and netgen matched all 126 devices and 10 ports.

Both failures came from `signoff run signoff/trimdac.toml --only drc,lvs` on the first GDS from `layout/trimdac.py`.
