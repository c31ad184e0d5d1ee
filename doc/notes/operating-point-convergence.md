# Operating points that need gmin stepping

## Failure

At ff_hot almost every operating point of the whole macro went through dynamic gmin stepping, and after the trim mirror grew to 21-segment units the same happened at tt. Operating points converged and the figures were right, but one DC sweep took minutes, and two runs of the same compliance bench differed by 0.015% of full scale, depending on the path that gmin stepping took.

## Cause

From a cold start, Newton's method does not find the solution of the input mirror and the PMOS fold, a low-voltage cascode whose mirror gate hangs on the cascode's drain. The mirror alone shows it at 27 C and above, and seeding the fold node removes it there. A first guess blamed the trim branches that collapse when their bit is cleared. Steering them to VDD did not change the convergence, but it was kept, because it holds every branch node and the load on IREF the same at every trim code.

## Fix

Every testbench seeds IREF, vcas, the fold node and the fold's cascode gate with .nodeset, and the sign-off configuration sets reltol to 1e-4. The operating point of the whole macro then converges without gmin stepping at tt and ff_hot. The trim benches sweep the code in one DC analysis. With the seeds and the drawn mirror's 21-segment units, that sweep no longer steps gmin on the mirror alone or on the macro at any corner (trim_block and trim at tt, ss_cold and ff_hot), and it orders the sparse matrix once, where separate operating points ordered it at every code and spent most of their time there. Every operating point drawn with the mismatch models still steps gmin. This costs simulation time only, and it is why the trim rows with mismatch run on the trim mirror alone.
