# Switch lines coupling onto the cascode line

## Failure

The first full drawing of the current array coupled 257 fF from the D lines onto VCAS, against 11.7 fF from the DB lines (`signoff extract signoff/dac_array.toml dac_array`, extracted). A full-scale step would then put about 0.4 pC onto the cascode line.

## Cause

In every row the lowest switch-line slot holds a D line, and it ran the whole row on metal2 beside the VCAS track, 1.2 um away with nothing between them. With a VSS track added between the two, 53 fF was left, from that slot to the gate poly and gate strip of M4 just below it.

## Fix

A VSS track on metal2 runs above the VCAS track, and the lowest slot of every row is a VSS line, so the D and DB lines start one slot higher. The array is 7 um taller. VCAS now couples 10.2 fF to the D lines and 8.1 fF to the DB lines (same command, extracted).
