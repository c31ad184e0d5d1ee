# Metal4 spacing in the filter's MIM array

## Failure

The first drawn gate filter failed DRC under `signoff run --only drc,lvs,pex`. The kit's KLayout deck reported 39 violations of m4.5ab (0.4 um from metal4 wider than 3 um), and Magic's full rules reported met4.2 and met4.5b, all between columns of the MIM array.

## Cause

The array was drawn with the generator's `end_spacing 0` to bring 39 units near 0.037 mm². The generator places each unit's bottom-plate contact, a metal4 strip on VSS, in the gap to the next column, and `end_spacing` moves that strip along with the gap. At zero the strip stood 0.135 um from the top plate of the unit to its left.

## Fix

The array is drawn with `end_spacing 0.3`, which both Magic and the KLayout deck pass. At 0.2 Magic still reports met4.5b. The array grows from 92.69 um to 93.48 um across (0.0371 to 0.0374 mm²). Rows keep `cap_spacing 0.44`, so the MIM layers of neighbouring rows stand 0.84 um apart. A metal3 sheet drawn over the whole array joins the bottom plates, because separate plates 0.44 um apart break met3.3d, and each stands 0.64 um from the next row's MIM layer, which breaks capm.11.

## Budget

The array's bottom plate spans 0.0374 mm² for 0.0351 mm² of capacitor, 1% over the gate filter's MIM budget of 0.037 mm², and even at `end_spacing 0` it spanned 0.0371 mm². The gaps between 39 units of 30 x 30 um cost 0.0023 mm², so the budget holds only with fewer, larger units, whose capacitance per area and mismatch would need their own check, or with the MIM placed over the trim mirror, where it adds no area. The figure stays open in `signoff/pending` until one of them is drawn.
