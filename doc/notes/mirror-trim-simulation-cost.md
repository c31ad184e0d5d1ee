# Simulating the trim mirror unit by unit

## Failure

With each of the 167 trim units written as its own chain of 21 segments, as the mirror is drawn, every testbench that holds the mirror became too slow and too large for CI. One trim_block run on the schematic took about 4 minutes and 2.8 GB, where it had taken 2 s, and the macro's testbenches grew by the same setup time.

## Cause

That first estimate came from plain chains of W 0.42 um, L 18.3 um segments, 3,507 of which took 258 s and 3.5 GB to set up. Inside `signoff sim`, whose `.spiceinit` sets `ngbehavior=hsa`, the setup of the drawn mirror is small, and the analysis sets the time. The table gives one run of each testbench at tt on the extracted layout or the schematic of the mirror, the rest of the macro as in `signoff/meanta.toml`. Load is the time from ngspice's start to the first line of its control block, and the analysis is split by `shell date +%s.%N` and `rusage` lines echoed around the first operating point and each analysis. Peak memory is the largest resident size that `/usr/bin/time -v` reports.

| Testbench | Trim mirror | Equations, about | Load | Analysis | Total | Peak memory |
|---|---|---|---|---|---|---|
| trim_block, 36 separate operating points | extracted | 22,300 | 12 s | 482 s, first op 10 s, then about 12 s an op | 494 s | 3.1 GB |
| trim_block, one DC sweep and 2 operating points | extracted | 22,300 | 8 s | 88 s, the sweep 69 s | 97 s | 3.1 GB |
| codes_dc, 10 operating points | schematic | 13,700 | 6 s | 7 s, first op 0.45 s, then 0.75 s an op | 13 s | 1.9 GB |
| codes_dc, 10 operating points | extracted | 34,900 | 21 s | 62 s, first op 1.9 s, then 6.7 s an op | 83 s | 4.7 GB |
| settle, an op and a 6 us transient | schematic | 13,700 | 8 s | 84 s, the transient 80 s | 91 s | 1.9 GB |
| settle, an op and a 6 us transient | extracted | 34,900 | 14 s | 161 s, the transient 152 s | 175 s | 4.7 GB |

Of the 447 s that the separate operating points of trim_block spent in analysis, 289 s went into ordering the sparse matrix anew for each of them. A DC sweep orders it once. Each code of the sweep still takes as many Newton iterations as an operating point from the seeds (about 21 on the extracted mirror and 33 on the schematic), but no code stepped gmin, on the mirror alone or in the macro's trim testbench, at any of the three corners. Two runs of the sweep on the extracted mirror took 69 and 115 s, so its time varies with the machine's load.

In the macro, the extracted mirror costs about 15 s more to load, 6 s more for every operating point after a change of code, about 1.9 times the transient and 2.8 GB more memory, in every testbench.

## Fix

The schematic keeps each branch as one chain whose segments take the branch's unit count as mult, so the units of a branch share their inner series nodes. It carries the same nominal currents with 21 devices a branch, and the kit divides each segment's threshold mismatch by the square root of the count, so a branch matches as its units averaged. The drawn mirror has a strip for every unit, so its LVS netlist is typed from the schematic's by `spice/mirror_trim_units.py`, which writes each branch of N units as N single units on the same nets.

The mirror is signed off alone in its own configuration on the extracted layout. Its trim_block testbench sweeps the trim code in one DC analysis and reads the fold and branch drain from the sweep. That gives the figures of the separate operating points to every printed digit, with the 32 currents within 3e-9 of theirs, in 97 s against 494 s at tt and 163 s against 461 s at ff_hot, and it took 152 s at ss_cold. The same sweep on KLU took 54 s at tt with the same printed figures, but its first code and one of the reach points stepped gmin, so the testbench stays on the default solver.

The macro's configuration keeps the mirror on its schematic. With the mirror extracted, CI would add about 275 CPU-minutes at the least, as estimated from the table and from one model run and two trim_block samples on the extracted mirror. The machine that measured it ran trim_block on the extracted mirror in the time that the faster CI machine took (494 s at tt against 491 to 514 s a corner).

| Runs of the macro's configuration | Added CPU time |
|---|---|
| About 40 runs at the three corners: codes, codes_dc, settle, supply, compliance, fullscale at three references, trim, noise, gline_charge, fast_power_up and the model bench's macro deck | about 49 minutes |
| 33 model runs, each with a deck of the mirror alone at 32 separate operating points (344 s in a nominal run at tt) | about 190 minutes, or about 50 with the deck as a DC sweep |
| 30 mismatch samples of trim_block (335 and 384 s for two samples at tt, against 129 s for the nominal run beside them) | about 170 minutes |
| The three faults (gline_charge at three corners, the model at tt, codes_dc at three corners) | 7 to 12 minutes |

A clean-clone CI run took 118 CPU-minutes on the faster machine before the trim testbenches swept the code, and the flat sign-off adds about 40, against a budget of 150. Six macro runs at 4.7 GB on the macro's six cores would also need 28 GB, past the 20 GB budget for the whole of CI. The item stays open in the pending list.

The figures were measured with these commands:

    /usr/bin/time -v signoff sim CONFIG trim_block --corner tt --out build/signoff/DIR -j 1
    /usr/bin/time -v signoff sim CONFIG codes_dc --corner tt --samples 0 --out build/signoff/DIR -j 1
    /usr/bin/time -v signoff sim CONFIG settle --corner tt --samples 0 --out build/signoff/DIR -j 1
    /usr/bin/time -v signoff sim CONFIG model --corner tt --samples 0 --out build/signoff/DIR -j 1
    /usr/bin/time -v signoff sim signoff/mirror_trim.toml trim_block --corner tt --samples 2 --out build/signoff/DIR -j 1

CONFIG is a copy of a configuration whose decks echo the timestamps and `rusage` lines. For the drawn mirror alone, it is a copy of `signoff/mirror_trim.toml`. For the macro with the mirror extracted, it is a copy of `signoff/meanta.toml` with `build/layout/mirror_trim` added to the library's mag_path and a cell entry for mirror_trim with layout `build/layout/mirror_trim/mirror_trim.mag`, schematic `build/cells/mirror_trim_units.spice` and parasitics "c".
