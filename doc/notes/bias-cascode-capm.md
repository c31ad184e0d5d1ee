# MIM over the cascode bias (capm.10)

## Failure

The drawn cascode bias broke the kit's rule capm.10, which forbids a capm edge to straddle nwell, diff, tap, poly, li1 or met1, while `signoff run signoff/bias_cascode.toml` reported zero DRC errors. The rule's form in the kit's full KLayout deck (sky130A.lydrc), run alone on the bias's GDS, gave 148 markers: 12 on diff, 36 on poly, 48 on li1 and 52 on met1. The project's own check (`layout/capm_check.py`, flattened top cell) counts the same edges merged and gives 145.

## Cause

The 30 x 30 um MIM was drawn over M5's three segments, so the devices' diffusion, gates, local interconnect and metal1 all lay under the capm and crossed its edges. signoff runs the kit's sky130A_mr.drc deck and Magic's rules, and neither holds capm.10, so nothing in CI caught it.

Note that the kit's form of the rule (`capm.and(layer).edges.not(capm.edges)`) flags every edge of those layers inside the capm, not only where they cross its edge. A MIM that encloses a device whole therefore also fails, and only a capm over field, or one lying wholly inside the layer, passes.

## Fix

The MIM now sits above the M5 stack, over field, with its capm 0.72 um clear of the top segment. The bottom plate reaches the substrate tap's metal3 band through a metal3 strap at the stack's right end. The top plate comes down on metal4 to a metal3 island 1.4 um below the capm, and from there on metal2 to the top gate strip. Both ports are on metal3 at the cell's bottom edge, whose drawn box runs from (0, -0.90) to (31.86, 44.20) um.

| Port | Layer | Shape (um) |
|---|---|---|
| VCAS | metal3 | pad from (1.90, -0.90) to (2.90, 0.10) |
| VSS | metal3 | tap band from (4.50, -0.90) to (24.50, 0.10), labelled from x 10 to 14 |

| Item | Before | After |
|---|---|---|
| Cell | 31.86 x 32.40 um, 1,032 um² | 31.86 x 45.10 um, 1,437 um² (budget 0.002 mm²) |
| capm.10, kit's full deck form | 148 | 0 |
| capm.10, project check | 145 | 0 |
| Compliance at worst, bias extracted | 0.014% at ff_hot (CI sign-off run) | 0.0136% at ff_hot |

The figures after the fix come from `signoff run signoff/bias_cascode.toml -j 2` (SIGNOFF PASS in 142 s, zero DRC errors in the KLayout deck and in Magic, LVS match), with the compliance bench on the extracted bias and the array on its schematic. `make check-capm` now runs the check on every drawn GDS.
