# Filter bars' perimeter capacitance in the noise testbench

The gate filter's resistor is a chain of res_xhigh_po bars between GREF and GLINE, 60 bars of 407 by 0.35 um when drawn and 12 of 2035 um on the schematic, about 180 MOhm at tt. Each bar also has capacitance to the substrate, so at 1 kHz the chain is a distributed R C line, and a bar near GLINE reaches OUT more strongly than a bar near GREF. The noise testbench therefore adds each bar's 4kT/R through that bar's own transfer, read from a 1 TOhm probe across it (design review, DR-25, and the note on the filter resistor's noise taken through the models' pole).

## Failure

A cross-check .noise run on the extracted leaves replaced every bar by a plain noisy resistor and gave each bar its full capacitance to VSS as the kit's older ngspice model of res_xhigh_po states it (area and perimeter). It read 1.897, 1.771 and 2.081 pA/rtHz at 1 kHz at tt, ss_cold and ff_hot. The testbench read 1.831, 1.687 and 2.035. The devices' noise agreed within 0.2%, so the cross-check's filter term was 12%, 22% and 6% above the testbench's at 1 kHz.

## Cause

The per-bar method is exact for the circuit that it simulates. Each cross-check deck was built from one corner's testbench run. In its cells file every res_xhigh_po line of the gate_filter subcircuit was replaced by a resistor with that bar's value from the run's resistors.log times the kit's temperature factor, and everything else was kept. The .noise analysis was the testbench's own (code 255, OUT at 0.9 V, 10 points a decade from 1 Hz to 100 kHz). All figures are in pA/rtHz at 1 kHz, at tt.

| Bar capacitance in the cross-check deck | Total | Filter term | Devices | First bar | Last bar |
|---|---|---|---|---|---|
| none | 1.828 | 0.998 | 1.532 | 0.129 | 0.129 |
| area only, 6.37 fF at each end (the combined models) | 1.831 | 1.004 | 1.531 | 0.128 | 0.136 |
| area and perimeter, 28.4 fF at each end (the older model) | 1.897 | 1.123 | 1.529 | 0.118 | 0.221 |
| testbench before the fix | 1.831 | 1.004 | 1.532 | 0.128 | 0.136 |

With the same capacitance as the testbench, the plain resistors give the testbench's figures bar by bar. The method was also checked on a 20-section ladder (180 MOhm, 60 fF at each end of each section, 94 kOhm at the source, 98 pF at the load). Plain noisy resistors in .noise, silent resistors with 1 TOhm probes, and nodal analysis in numpy all gave 1.65946 pA/rtHz. ngspice takes a resistor's 4kT at the circuit temperature (a 1 MOhm resistor read sqrt(4kTR) to seven digits at -20, 27 and 85 C), so the probe and the bar share it. 1 kHz is a point of the sweep, so no interpolation enters. The bar's two heads, which are noisy in .noise and counted with the devices, lie inside the probe's span, and the plain resistors, which have no separate heads, still match the testbench bar by bar.

The difference is the capacitance itself. The combined models, which signoff simulates, give res_xhigh_po only its area capacitance. That is weff (l + 2.08 um) x 1.06e-4 F/m², half at each end, or 12.7 fF for a 407 um bar. The kit's libs.tech/ngspice model of the same device adds a perimeter term, 2 (l + 4.16 um + w) x crpfsw_precision_1_1, which is 41.5 fF more for that bar at typical (5.04e-11 F/m). Magic's rules give ordinary poly a similar 55.27 aF/um, but its technology file leaves resistor bodies out of extraction and relies on the device model. The extracted filter and the schematic one therefore held 0.77 pF of bar capacitance, where the area and perimeter terms together give about 3.2 pF. At 1 kHz the line's ωRC is about 0.9 with the area term alone and about 3.7 with both. The bars near GLINE then reach OUT up to 1.6 times as strongly, those near GREF slightly less, and the sum of their powers grows. It grows most at ss_cold, where R is highest, and least at ff_hot. At 10 Hz the line acts as a lumped resistor, and the figures there move by under 1%.

## Fix

The noise deck now places each bar's perimeter capacitance, half at each end, from the bar's terminals to its substrate net, just as the models place the area part. The value is 2 (l + 4.16 um + w) times crpfsw_precision_1_1 at the corner's capacitor corner:

| Capacitor corner | crpfsw_precision_1_1 | Drawn filter, 60 bars |
|---|---|---|
| low (ff_hot) | 4.67e-11 F/m | 2.31 pF |
| typical (tt) | 5.04e-11 F/m | 2.49 pF |
| high (ss_cold) | 5.59e-11 F/m | 2.76 pF |

The testbench takes l and w from each bar's netlist line, and the capacitor corner from the rescap file that the corner's header includes. It prints the sum as filter_sidewall_pf. A bar with a multiplier, or without a length, fails the run. The correction counts each bar's whole edge against the substrate, as the kit's model does. Bars drawn side by side may screen part of that field from each other, which neither the model nor the extraction accounts for, so no extracted figure stands behind the correction. The noise split testbench builds the same deck and takes the same correction. Its run at tt gives 1.892 pA/rtHz at 1 kHz, as the noise testbench does (`signoff sim` of a configuration that adds the noise_split bench to the macro's, `--corner tt --samples 0 -j 1`).

A noise test builds three bars of 20 mm by 0.35 um that carry only the area capacitance, as the combined models do. It checks each bar's term at 1 kHz through the testbench's own resistance run and deck lines against nodal analysis with area and perimeter capacitance. Run against the method before the fix, the test fails, because that deck gives the bar nearest GLINE 2.7 times less power than the known answer. Note that the noise tests now compare small quantities with no absolute tolerance, because pytest's default absolute tolerance of 1e-12 accepted any noise density. With that fixed, the expected value in the probe-term test was found wrong and is corrected.

The figures before and after come from `signoff sim signoff/meanta.toml noise --corner CORNER --samples 0 --out build/signoff/h4-noise-CORNER -j 2` and the same command with `--out build/signoff/h4-noise-fixed-CORNER`. Extracted means the configured netlists: the array, filter, bias and drivers extracted and the trim mirror on its schematic. Schematic means every leaf on its schematic, the array with its estimated wiring. All figures are in pA/rtHz.

| Corner | Netlist | 1 kHz before | 1 kHz after | Filter at 1 kHz, before | Filter at 1 kHz, after | 10 Hz before | 10 Hz after |
|---|---|---|---|---|---|---|---|
| tt | extracted | 1.831 | 1.892 | 1.004 | 1.114 | 80.08 | 79.72 |
| tt | schematic | 1.872 | 1.937 | 1.075 | 1.188 | 83.40 | 83.02 |
| ss_cold | extracted | 1.687 | 1.761 | 0.778 | 0.932 | 68.42 | 68.04 |
| ss_cold | schematic | 1.710 | 1.790 | 0.828 | 0.986 | 71.68 | 71.26 |
| ff_hot | extracted | 2.035 | 2.077 | 1.305 | 1.371 | 87.03 | 86.76 |
| ff_hot | schematic | 2.103 | 2.148 | 1.407 | 1.475 | 89.69 | 89.41 |

The worst output noise at 1 kHz is now 2.08 pA/rtHz extracted and 2.15 pA/rtHz on the schematic, both at ff_hot, against the specification's 4 pA/rtHz. The 10 Hz stretch row stays missed. The corner crossings and the record of the noise split by block were not rerun with the correction.
