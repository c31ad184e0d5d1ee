# Filter resistor's noise taken through the models' pole

## Failure

The noise testbench gave 94.7 pA/rtHz at 10 Hz at ff_hot on the extracted array, 92.4 pA/rtHz of it from the filter resistor. That term was 8% high, because it came through a pole that belonged to the wrong resistance. The figure at 1 kHz was right.

## Cause

The res_xhigh_po body is silent in .noise, so the testbench adds its 4kT/R by hand. It takes R from an operating point of the filter alone and applies the kit's temperature coefficient, which ngspice drops. The term reaches OUT through the transfer of an AC current injected across the filter, and that transfer was simulated in the same deck as .noise, where the filter still had the models' R. At ff_hot the models give 153.1 MOhm and the coefficient brings R down to 133.3 MOhm, so the deck's pole sat at 10.6 Hz where the corrected filter has it at 12.1 Hz (a single pole fitted to the transfer at 1 and 10 Hz). Below and near the pole the transfer grows with R, so the term at 10 Hz was 8% high. Well above the pole the transfer is set by C alone, so the 1 kHz figure did not move. At tt the coefficient changes R by only 0.5%.

## Fix

The noise deck now places a noiseless conductance of 1/R - 1/R_models between GREF and GLINE, so the filter in the .noise and AC runs has the corrected R at every corner. It carries no DC current, because GLINE sits at GREF, and it is negative at ss_cold, where the coefficient raises R. The corrected pole also passes more of the noise from the trim mirror and the reference cells at ff_hot, so the devices' part at 10 Hz rises from 20.8 to 22.0 pA/rtHz there. The noise split testbench takes the same correction, and its record now agrees with the noise testbench at every corner run. A noise test simulates an R C gate line with the testbench's correction and checks its transfer at 10 Hz and 1 kHz against the corrected pole. Without the correction the 10 Hz reading misses by 8%.

Both runs are `signoff sim signoff/meanta.toml noise --corner tt,ff_hot --samples 0 --out build/signoff/records-noise -j 2`, before and after the fix (50 s each).

| Corner | Array | 10 Hz before | 10 Hz after | Resistor at 10 Hz, before | Resistor at 10 Hz, after | 1 kHz before | 1 kHz after |
|---|---|---|---|---|---|---|---|
| tt | extracted | 81.91 | 81.77 | 79.59 | 79.43 | 1.853 | 1.853 |
| tt | schematic | 83.80 | 83.65 | 81.45 | 81.28 | 1.875 | 1.875 |
| ff_hot | extracted | 94.67 | 88.21 | 92.36 | 85.44 | 2.065 | 2.066 |
| ff_hot | schematic | 96.56 | 89.71 | 94.21 | 86.89 | 2.104 | 2.104 |

All figures are in pA/rtHz. At ss_cold, after the fix only, the bench gives 70.2 pA/rtHz at 10 Hz and 1.70 pA/rtHz at 1 kHz on the extracted array (`signoff sim signoff/meanta.toml noise --corner ss_cold --samples 0 --out build/signoff/records-noise-ss_cold -j 2`).

A later cross-check found the testbench's figure at 1 kHz 2 to 5% low, and its filter term 6 to 22% low, because the kit's combined models give each bar only its area capacitance. The testbench now adds each bar's perimeter capacitance too (note on the filter bars' perimeter capacitance).
