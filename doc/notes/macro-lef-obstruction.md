# Obstruction of the macro's LEF

## Failure

Magic's `lef write -hide` obstructed each metal only over the bounding box of that metal's own paint, so metal5 was open outside the filter's VSS plate and metal1 to metal3 were open along the edges. Painting Magic's obstruction layers (obsm1 to obsm5) over the whole top cell before `lef write -hide` closed those openings, but every pin on a layer with obstruction paint vanished from the LEF, and with the paint on the other layers alone the pins lost their ANTENNAGATEAREA and ANTENNADIFFAREA. The same paint in a separate subcell also dropped every antenna statement.

## Cause

The obstruction paint covered the top cell's own wires and vias, so Magic's search for the metal, diffusion and gates connected to each pin stopped at the top cell.

## Fix

The top cell draws no obstruction paint. Every pin is on metal4, and metal4 reaches all four edges (the pins on the left and right, the bottom VSS rail and OUT's pad at the top). Two VSS stacks of metal1 to metal5, 2 um square, sit in the bottom-right and top-left corners, so the bounding box of every metal is the whole macro. `lef write -hide` then obstructs metal1, metal2, metal3 and metal5 over the whole macro and metal4 everywhere outside the pins, and it states the antenna areas of every input pin. tests/test_lef.py checks both on the built LEF.
