# One ngspice session for the full scale

## Failure

The full-scale testbench ran two decks a corner, a 32-code trim sweep and then the corner point, which on the flat macro would take two setups and 33 operating points. It was made one session in pipe mode that reads only the codes that the production search visits. To move from the trim conditions (27 C, 1.8 V) to the corner, the first version gave the trim pins' high level a source of its own (`vtrimhigh`), so that `alter` could move it with the supply. With that source every fresh operating point of the macro at tt stepped gmin: the codes_dc testbench went from 330 to 4,359 Newton iterations and from 13 s to 48 to 72 s, and a .nodeset on the new node made ngspice abort.

## Cause

The trim pins' B sources then depended on a node that Newton's method starts at 0 V, so the first iterations saw every trim bit cleared, far from the seeded solution of the mirror and fold.

## Fix

The trim pins keep their levels from the `vdd` parameter. At the corner the session runs `alterparam vdd=...`, `reset`, `option temp=...` and `alter vtrimcode dc=...`, which sets the circuit up again once at the corner's supply. The session's figures equal those of the two separate decks to the printed digits (7.96151, 8.00863 and 7.96145 uA at ss_cold at IREF 1.00, 0.80 and 1.20 uA, `signoff sim signoff/meanta.toml fullscale --corner ss_cold --samples 0 -j 3`).
