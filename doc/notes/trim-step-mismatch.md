# Trim step broken by unit mismatch

## Failure

With the first trim mirror, whose units were the array's three-segment device, the trim bench passed without mismatch (worst step 1.459% at tt) but failed over 30 fixed-seed samples at tt: the worst step was 1.644%, and 24 of 30 samples exceeded 1.5%.

## Cause

The carry from trim code 15 to 16 turns 15 units off and 16 on, so its random error is sqrt(31) times a unit's. A unit of 23 um² at 15 nA matches to about 1.2% (40 devices, tt_mm), which is 6% of a step, while the nominal step of 1.46% left only 2.7% of a step below the limit.

## Fix

Two changes work together. Every trim unit is now 21 segments in series (W/L 1/915), which raises its overdrive to about 0.35 V and its matching to about 0.23%. The base branch grew from 53 to 54 units and the input diode from 65 to 66, which lowers the nominal step to 1.44% and keeps the span at 22.3%. The 30 samples then give a worst step of 1.493% and a worst span of 22.09% on the whole macro (trim bench with samples, schematic, tt). The margins are thin, so the step and span rows with mismatch are kept in the configuration, on the trim mirror alone (trim_block bench: 1.491% and 22.13%), because 30 samples of the whole macro take about 20 minutes on 8 cores where the mirror alone takes under 2. The larger units also put IREF near 0.93 V, so the PMOS fold's mirror devices became W 8 um, L 2 um in weak inversion to keep the copies' drains at 0.49 V or more at ss_cold.

The fold's mirror devices were later enlarged to W 64 um, L 16 um at the same W/L, which moved the worst of the same 30 samples to a step of 1.486% and a span of 22.25% (trim_block, schematic, tt). The note on the trim reach lost to the fold's mismatch gives the reason.
