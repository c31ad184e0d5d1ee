# PMOS fold out of headroom at ss_cold

## Failure

The first fold used W 2.5 um, L 10 um mirror devices and a W 0.62 um, L 20 um diode for the cascode gate pcas. At ss_cold (1.62 V, -20 C) the operating point put the fold input at 0.30 V and pcas at 0.14 V. The mirror device needed V_SG of 1.32 V at 1 uA, and the NMOS trim copies were left with about 0.3 V across their three-segment stacks.

## Cause

The pfet_01v8 threshold is close to 1 V at the slow corner and -20 C, and the sized-down devices ran at an overdrive near 0.5 V on top of it.

## Fix

The mirror devices are now W 4 um, L 4 um and the cascodes W 4 um, L 0.5 um, and the pcas diode is W 1 um, L 5 um. The fold input sits at 0.41 V at ss_cold, 0.68 V at tt and 0.96 V at ff_hot (operating points of the whole macro, schematic). Full scale moves by 0.3% over the 1.62 to 1.98 V supply range at tt (DC sweep of the whole macro, schematic).

The mirror devices have since grown twice, to W 8 um, L 2 um for the longer trim units (note on the trim step broken by unit mismatch) and to W 64 um, L 16 um for matching (note on the trim reach lost to the fold's mismatch). The fold node now sits at 0.472 V at ss_cold, 0.741 V at tt and 1.029 V at ff_hot (operating points of the whole macro at trim code 12, schematic).
