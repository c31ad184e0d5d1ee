# Latch-up taps in the trim mirror

## Failure

The first drawing of the trim mirror failed Magic's full rules with LU.2 on 3,562 diffusion pieces and LU.3 on 30 (Magic `drc(full)` on the built layout). The LU.2 markers covered every inner node of every strip, and the LU.3 markers covered the lower 50 um of the W 64 um fold devices.

## Cause

LU.2 and LU.3 want a tap contact within 15 um of every n-diffusion and p-diffusion, measured as a square reach around the contact. The first drawing had substrate taps only at the source ends of the strips, and an n-well tap row only above the fold devices. A strip is 390 um long and its inner nodes sit 18.6 um apart, and the fold devices are 64 um tall.

## Fix

Four tap rows break the stack of strips, after strips 25, 65, 100 and 140, placed symmetrically about the middle strip, so every group keeps its centroid. Each row holds a substrate tap in every gap between the poly columns, so the shared gate runs through without a break, and the row takes the place of one strip. Edge rows outside the dummies and a tap column past the drain ends cover the ends of the stack. In the fold, an n-well tap stands between each pair of mirror devices, whose pitch grew from 17 um to 18 um to make room.
