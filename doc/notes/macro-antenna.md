# Antenna ratios of the macro's top cell

## Failure

Magic's antenna check on the first cut of the top cell (`load meanta; select top cell; extract do local; extract all; antennacheck`) reported 21 violations, 10 on metal2 and 11 on metal3. The same check on each leaf alone gave 18 on the current array and 3 on the trim mirror, so the top level added none, but it removed none either.

Once the drivers had been moved (first step of the fix), the project's check on the top cell still failed with 15 violating gates and 360 feedback areas:

```
sh layout/antenna.sh build/antenna meanta build/layout/meanta build/layout/mirror_trim \
    build/layout/gate_filter build/layout/bias_cascode build/layout/switch_driver build/layout
```

| Nets | Plane | Gates | Ratio | Limit |
|---|---|---|---|---|
| TRIM0, TRIM1, TRIM2 | metal3 | steering inverters of the trim mirror | 714, 592, 438 | 400 |
| d0, db0 | metal3 | MO and MD of bit 0's cell | 3,810 | 3,029 (the driver's drains) |
| d0 to d4, db0 to db4 | metal2 | MO and MD of the array's unit cell | 522 (bit 4) to 4,272 (bit 0) | 400 |

## Cause

Eight of the array's metal3 violations in the first cut were its switch-line trunks of bits 0 to 3, 141 um of metal3 each that reach only a few switch gates. The top cell joined each driver to its trunk through metal4, so the trunk met the driver's drains only after metal4 was etched.

The other violations lie inside the leaves. Each switch-line slot of bits 0 to 4 is a metal2 line across a whole middle row of the array, which reaches 1 to 8 switch gates and joins its trunk only through a via2. While metal2 is etched, those gates see the slot alone. Bit 0's trunk is long enough on its own to exceed what the driver's drains allow at metal3. The trim mirror's TRIM tracks are metal3 lines about 114 um long that reach the steering inverters' gates with no diffusion on them. The top level brings each TRIM line in on metal4, so a diode at the pin would not protect the track.

## Fix

Each driver is placed level with a free band of metal2 across the array's trunks (read from the array's .mag file at run time), and its D and DB run straight to their trunks on metal2 and a via2. The drivers' drains then protect the trunks from metal2 on, and six of the eight trunk violations go.

The remaining 15 are cleared by 23 of the kit's antenna diodes (sky130_fd_pr__diode_pw2nd_05v5, W 1.5 um, L 1.5 um, each 2.25 um² and 6 um of perimeter), drawn in the top cell with `magic::gencell` and joined at or below the plane that violated. The leaves are unchanged.

| Nets | Diodes | Joined through | Centres in the top cell (um) |
|---|---|---|---|
| TRIM0 to TRIM4 | one on each | a via2 onto the mirror's metal3 track and a metal2 drop | x 437.0 to 449.8 at 3.2 pitch, y 19.9 |
| d0 to d4, db0 to db4, lower middle row | one on each slot | a via1 onto the slot and a metal1 run | x 27.5, y 311.6 to 340.4 at 3.2 pitch |
| d1 to d4, db1 to db4, upper middle row | one on each slot | a via1 onto the slot and a metal1 run | x 27.5, y 362.2 to 384.6 at 3.2 pitch |

The slot diodes stack in the strip between the switch-line trunks and the array's dummy column, more than 8 um from every gate track. The vias sit between the trunks and the dummy column, where no slot of bits 0 to 4 has a via2. Each diode raises its net's limit to 400 + 2,200 per um² of diffusion, 5,350 for one diode, against a worst slot ratio of 4,272. Bit 0's trunk at metal3 also sees its slot's diode, which by the same rule raises its limit to about 7,980. No diode or new switched metal was drawn near GLINE, GREF, VCAS or IREF.

After the change, the same command reports 0 violating gates and 0 feedback areas (about 30 s). `make check-antenna` now runs the check on the top cell alone, because a leaf's switch and steering gates are driven from outside it. Checked alone, the array still gives 18 violating gates (388 feedback areas) and the trim mirror 3 (34).

Every diode is in the top level's schematic as a kit diode on its top-level net, for example `xdant_d0_0 VSS d0 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6`. Note that Magic writes the extracted diode as `area=2.25e+12 perim=6e+06`, while the kit's model takes um², so that form would simulate as a diode of 2.25 m² with milliamperes of leakage. signoff rescales the extracted diode to um² and compares both forms alike, so the schematic is written in um².

With the diodes drawn, `signoff run signoff/meanta_macro.toml --only drc,lvs,lef,pex -j 2` passed DRC (the kit's KLayout deck and Magic), LVS, the LEF check and extraction in 99 s. `signoff sim signoff/meanta.toml codes_dc --corner tt --samples 0` gave 0.0073 LSB at tt, as before, and `signoff sim signoff/meanta_macro.toml gline_charge --corner tt --samples 0` read 2.04 fC on the flat extraction, also as before. The kit's model gives each diode about 2 fF at 1.8 V of reverse bias.
