# DRC of the drawn trim mirror

## Failure

Once the latch-up taps were in, Magic's full rules reported five smaller failures on the trim mirror (Magic `drc(full)` on the built layout):

- li.5 and li.6 at the drain contact of every strip.
- licon.14 and licon.9 with psdm.5a between the dummies' poly contact rows and the edge taps.
- li.5 where a tap contact column met a contact row.
- mcon.2 at the same corners.
- psd.10b on every tap inside the stack.

## Cause

The li pad over a drain contact was 0.25 um by 0.17 um, under the minimum area of li and short of the 0.08 um overlap on two opposite sides. A poly contact must keep 0.235 um from p-tap, not the 0.19 um kept from diffusion. Where a column's contacts ran into a row's, the joined contact had no side with li beyond it on both ends, and the mcon of the two met at 0.17 um. The taps between poly columns were 0.17 um by 0.41 um, just under the 0.0701 um² minimum.

## Fix

Each drain pad is 0.37 um long. The dummy poly contacts sit 0.235 um from the edge taps. The contacts of each tap column stop 0.17 um short of the rows' contacts (0.19 um for mcon), and li runs 0.08 um past the ends of every tap contact. The taps inside the stack are 0.42 um tall, so a tap row fills exactly one strip pitch.
