# DRC of the drawn array

## Failure

Three DRC failures were met while drawing the current array.

- via3.1, from Magic's full rules on a test array: the via from the OUT track to its trunk was 0.28 um across the track, under the 0.32 um minimum.
- diff/tap.3 and li.3 once odd rows were mirrored, from both the kit's KLayout deck and Magic under `signoff run --only drc,lvs,pex`: the substrate taps of two rails that meet back to back were 0.1 um apart.
- met3.2 in the same run: on a switch-line trunk, the metal3 pads of two vias from neighbouring rows left a notch 0.2 um wide.

## Cause

The trunk joints were inset by 0.06 um on every side, whatever the via. Each row's tap kept 0.05 um clear of the row's edge, so two taps meeting at a shared edge stood 0.1 um apart. The via pads on the trunks were 0.5 um wide on a 0.4 um trunk.

## Fix

Joints are inset 0.06 um along a track and 0.02 um across it. Each tap reaches the row's edge, so taps that meet merge into one. A via pad on a switch-line trunk is as wide as the trunk.
