# The flat macro in CI

## Failure

The first clean-clone runs of `.ci/run` with the flat macro's configuration failed or ran over budget in four ways:

- The array's GLINE fault and the model's fault rebuilt with `make layout`, which now also draws the top cell. On the patched array the top cell's script stopped, since GLINE's trunk no longer stood where it reads it, and signoff counted the failed build as no catch.
- The aspect-ratio goal read `meanta.width_um`, which signoff gives only to a [[spec]] row, so the goal could not run.
- On the flat macro the charge testbench spent minutes echoing the voltages of its 1,046 coupled nets one vector at a time from a plot of about 35,000 vectors, after two operating points of 23 and 29 s.
- With the macro on four cores, the flat macro on two and the leaves on a third stream, the run took 25.6 minutes and 130 CPU-minutes, but the machine's used memory reached 21.3 GB against 20 GB. At that moment the two flat runs (4.7 GB each), four macro runs (1.9 GB each) and the drawn mirror's trim_block (3.1 GB) ran together.

## Cause

The faults' builds, the goal and the echo loop were written for the hierarchical macro. The memory follows from the flat runs' size: each holds the whole extracted macro, the trim mirror's 3,507 segments included.

## Fix

The array's faults rebuild the array alone (`make build/layout/dac_array.mag`, and for the model's fault the typed array too). The size is held by the rows macro_width and macro_height, each at most 707.1 um, and the goal takes their ratio. The charge testbench has ngspice write each operating point whole as an ASCII raw file and reads it in Python, so a flat run takes 82 to 103 s. The leaves now run after the flat macro on its two cores, so that the flat runs never meet the mirror's. The next two clean-clone runs took 28.5 and 23.5 minutes and 146 and 122 CPU-minutes, and peaked at 17.9 and 18.6 GB (`free` sampled every 10 s).
