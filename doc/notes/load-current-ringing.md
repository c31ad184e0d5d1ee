# Settling read off a ringing load current

## Failure

The first settle run at tt reported 3.5 us against the 3 us limit. Both band exits were found at 5.998 us, the last point of the run.

## Cause

The current was read in the 0.9 V source of the TIA model, which carries the 20 pF capacitor's current too. Trapezoidal integration left a numerical ring of about 2 uA in that current, alternating from one time point to the next, so the last band crossing was always at the end of the run.

## Fix

The transient benches use Gear integration, and they read the current through the 10 kOhm resistor, which is the current that reaches the amplifier. The same step then settles in 1.29 to 1.33 us over the three corners (step bench, schematic), close to the 1.25 us that the load's 200 ns time constant alone gives.
