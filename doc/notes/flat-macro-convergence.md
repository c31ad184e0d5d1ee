# Operating points of the flat macro

## Failure

The first full-scale run on the whole macro extracted flat failed at ff_hot. The operating point at trim code 8, taken at the trim conditions of 27 C and 1.8 V, went through dynamic gmin stepping, true gmin stepping and source stepping, each of which failed, and ngspice's transient operating point then ended on a state that sank -1.33 uA into OUT. The production procedure refused that reading as outside 4 to 14 uA, so the part failed trim (`signoff sim signoff/meanta_macro.toml fullscale --corner ff_hot --samples 0 --out build/signoff/lead-flat-ff -j 1`).

## Cause

The macro's testbenches select KLU, which factors the hierarchical macro's matrix about twice as fast as ngspice's default solver. On the flat extraction, whose trim mirror has every one of its 167 units as a chain of 21 segments, the same operating point from the same seeds does not converge with KLU: a deck that takes code 8 as its first operating point stepped gmin and failed again. With the default solver the same deck converged at once, with no gmin stepping, and read 7.4865 uA, with GREF and GLINE at 0.6997 V, VCAS at 0.977 V and IREF at 0.885 V.

## Fix

The benches' common harness no longer selects a solver. The hierarchical macro's decks select KLU as before, and the flat macro's decks stay on the default solver.
