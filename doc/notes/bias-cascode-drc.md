# DRC of the drawn cascode bias

## Failure

The first cut of the cascode bias failed DRC under `signoff run signoff/bias_cascode.toml --only drc,lvs,pex`. The kit's KLayout deck reported licon.2 (86 places), ct.2 (80) and li.3 (2), and Magic's full rules reported li.3 (8), all along the two seams between the stacked M5 segments.

## Cause

The segments were stacked on their bounding-box pitch of 4.18 um. The device generator's box ends at the poly of the gate contact strip, so the facing strips of two neighbouring segments stood 0.10 um apart. Their poly and metal1 could merge, because every M5 gate is on VCAS, but their contacts and local interconnect could not.

## Fix

The segments are placed on a 4.40 um pitch. The facing strips then keep 0.22 um of poly and 0.38 um of local interconnect and contact spacing, and a metal1 patch over each seam joins the strips. The stack grows by 0.44 um, which was lost under the MIM while the MIM covered the stack. The MIM now sits above the stack (note on the MIM over the cascode bias), and the cell is that much taller.
