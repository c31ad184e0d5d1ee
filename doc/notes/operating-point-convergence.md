# Operating points that need gmin stepping

## Failure

At ff_hot almost every operating point of the whole macro went through dynamic gmin stepping, which made one DC trim sweep take minutes. Operating points converged, and the figures were right, but slowly.

## Cause

The PMOS fold is a low-voltage cascode whose mirror gate hangs on the cascode's drain. From a cold start, Newton's method does not find that loop's solution at 27 C and above. The mirror alone shows it, and a .nodeset on the fold node removes it. A first guess blamed the trim branches that collapse when their bit is cleared; steering them to VDD did not change the convergence, but it was kept, because it holds every branch node and the load on IREF the same at every trim code.

## Fix

Every testbench seeds the fold node at VDD - 1.1 V. ff_hot then needs no gmin stepping. At ss_cold the whole macro still steps gmin in most operating points, while the mirror alone does not, so another loop is involved there. This costs simulation time only.
