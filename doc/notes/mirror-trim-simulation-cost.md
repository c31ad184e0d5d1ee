# Simulating the trim mirror unit by unit

## Failure

With each of the 167 trim units written as its own chain of 21 segments, as the mirror is drawn, every testbench that holds the mirror became too slow and too large for CI. One trim_block run on the schematic took about 4 minutes and 2.8 GB, where it had taken 2 s, and the macro's testbenches grew by the same setup time.

## Cause

The time goes into ngspice's setup, not into the analysis. Every instance of the kit's nfet_01v8 subcircuit carries its own copy of the binned model cards, and the setup grows faster than the square of the number of instances. One operating point of plain chains of W 0.42 um, L 18.3 um segments at tt, with no mismatch, took:

| Segments | Wall time | Memory |
|---|---|---|
| 1,008 | 18 s | 1.0 GB |
| 2,016 | 78 s | 2.0 GB |
| 3,507 | 258 s | 3.5 GB |

The macro already holds about 2,300 kit devices with the extracted array, so the mirror unit by unit would more than double its count.

## Fix

The schematic keeps each branch as one chain whose segments take the branch's unit count as mult, so the units of a branch share their inner series nodes. It carries the same nominal currents with 21 devices a branch, and the kit divides each segment's threshold mismatch by the square root of the count, so a branch matches as its units averaged. The drawn mirror has a strip for every unit, so its LVS netlist is typed from the schematic's by `spice/mirror_trim_units.py`, which writes each branch of N units as N single units on the same nets. The mirror is signed off alone in its own configuration on the extracted layout, where trim_block took 491 to 514 s a corner in CI, two corners at a time, and the macro's configuration keeps the mirror on its schematic. That item stays open in the pending list.
