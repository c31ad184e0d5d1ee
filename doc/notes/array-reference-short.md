# DUMP shorted to VSS in the reference rows

## Failure

Once odd rows were mirrored, LVS reported that the ports DUMP and VSS are shorted (`signoff run` with `--only drc,lvs,pex` on a test array of 2 columns by 6 active rows, drawn by the layout script with reference rows).

## Cause

A reference cell's MD gate had been tied to the rail of the row above, which a mirrored row no longer offers, so it moved to a VSS line in the second switch-line slot. The cell's MO gate is tied to DUMP by a via stack up to the DUMP track on metal3, and the metal2 pad of that stack sat at the height of the same slot, so the VSS line ran through the pad.

## Fix

MD's gate in a reference cell goes to the lowest slot, which is VSS, and the DUMP via stack is raised clear of that slot. The slot above it is left empty in the reference rows.
