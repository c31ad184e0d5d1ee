# Stale cells in the layout build folder

## Failure

A second run of the layout script printed "Can't place a cell on an exact copy of itself" for every site and left the array with wrong subcells.

## Cause

Magic reads a cell from the current folder when one of that name exists there, so the unit cells of the previous run were loaded and drawn over instead of made afresh.

## Fix

The script deletes the .mag and .gds files in `build/layout` before it draws, and the make target fails when `build/layout/dac_array.mag` is not written.
