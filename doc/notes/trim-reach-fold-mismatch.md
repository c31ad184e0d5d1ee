# Trim reach lost to the fold's mismatch

## Failure

The production trim must absorb a reference 20% off, so at IREF 0.80 uA and trim code 31 the trim mirror's I_t must lie above 1.0039 uA (8.00 uA x 32 / 255, the I_t of 8.00 uA full scale), and at 1.20 uA and code 0 below it. Over the 30 fixed-seed samples at tt (trim mirror alone, schematic, `signoff sim signoff/meanta.toml trim_block --corner tt`), I_t at trim code 12 ran from 0.954 to 1.056 uA with a sigma of 2.3%. At 0.80 uA, 3 samples stayed below 1.00 uA even at code 31, and at 1.20 uA, 6 samples stayed above 1.00 uA at code 0. Against 1.0039 uA with a margin of 1%, the worst reach was -2.12% up (6 samples short) and -3.28% down (7 samples short).

## Cause

The NMOS trim units match to about 0.2%, but all of I_t passes through the PMOS fold, whose input P1 and copy P2 were each two W 8 um, L 2 um devices (32 um²). The threshold mismatch of pfet_01v8 (5.86 mV um) gives each about 1.1 mV, a current error near 2% between P1 and P2 in weak inversion. The trim law leaves only 2.6% of nominal reach upward and 2.2% downward at the ends of the reference range, so a sigma of 2.3% loses parts.

## Fix

P1, P2 and P5 are now W 64 um, L 16 um for each copy, at the same W/L of 4 and with the copy counts kept at 2, 2 and 3. The area grows 64 times, which cuts the fold's share of the mismatch by 8. Over the same 30 samples, I_t at code 12 runs from 0.993 to 1.006 uA (sigma 0.30%), and the worst reach is 1.92% up and 1.60% down. The trim_block testbench now sets both reach points after its sweep, and two rows of the sign-off configuration hold them to at least 1% over 30 samples.

The 1% margin covers the array's gain error against its 32-cell reference and the mirror's drift between corners. The gain error is about 0.6% at 3 sigma from the unit cell's 1.1% matching (design review, finding DR-8), and under 0.02% without mismatch (full scale of the trim testbench against I_t of the trim_block testbench, codes 0, 12 and 31, every corner). Without mismatch the reach moves by at most 0.11% between ss_cold, tt and ff_hot (trim_block with `--samples 0`).

The longer devices need about 16 mV more V_SG at ss_cold, so the fold node sits lower. The cascodes P3, P4 and P6 are unchanged, because P1 keeps the same V_SD and each cascode keeps 0.45 V or more across it.

| Corner | Fold node before | Fold node after | V_SD of P1 after | V_DSAT of P1 after |
|---|---|---|---|---|
| ss_cold | 0.488 V | 0.472 V | 0.147 V | 0.063 V |
| tt | 0.761 V | 0.741 V | 0.172 V | 0.071 V |
| ff_hot | 1.054 V | 1.029 V | 0.200 V | 0.080 V |

These are operating points of the whole macro at trim code 12 and code 255 with OUT at 0.9 V (the trim testbench's deck, schematic). The trim copies' drains sit about 0.1 mV below the fold node at code 12 and 14 mV below it at code 31 (0.459 V at ss_cold, trim_block), so they keep more than the 0.4 V that the note on the fold's headroom asks for. The trim rows of the whole macro still hold: the worst span is 22.27% (ss_cold) and the worst step 1.439% (ff_hot).

P1 and P2 also carried most of the flicker noise at 10 Hz. On the noise testbench's own deck (schematic, code 255), the output noise at 10 Hz falls from 143 to 97 pA/rtHz at ff_hot and from 127 to 84 pA/rtHz at tt, and the 1 kHz figure moves from 2.11 to 2.10 pA/rtHz at ff_hot. The 10 Hz stretch row of 15 pA/rtHz stays unmet, because the filter resistor alone gives 94 pA/rtHz there.
