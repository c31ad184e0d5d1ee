Design review
=============

The plan was reviewed twice before design work by reviewers who had only the specification and the plan. The first review found DR-1 to DR-9. The second added R2-1 to R2-3, each worked through the plan by hand and then checked here with the shortest simulation that shows it. A third review re-measured the first transistor-level cut with its own decks and found R3-1 to R3-5. The plan for the drawn array was reviewed before it was drawn and gave DR-10 to DR-14. The plan for the behavioural model, the datasheet and the drawn array's benches was read once more against the first cut's files and gave DR-15 to DR-19. The plan of the second release was read against the first release as built and gave DR-20 to DR-27. The fast-settle mode and the drawn leaves take DR-20, DR-23, DR-25 and DR-26, and the hard macro takes DR-22 and DR-24. DR-21 and DR-27 belong to the segmented MSBs, which are not built yet. The plan of the hard macro was read against the drawn leaves and gave DR-28 to DR-33. Every case below held for the design it was found in. No limit of the specification was eased to meet any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - DR-1
     - The planned unit device is 55 um long, and the kit's nfet_01v8 and pfet_01v8 models stop at 20.2 um, so ngspice finds no model and every bench fails.
     - serious
     - Every long device is a series stack of segments within the range, such as M2 as three W 0.42 um, L 18.3 um devices on one gate.
     - Every bench at every corner. The netlist test holds every device at or below 20.2 um.
   * - DR-2
     - A PMOS input diode gives the 1 uA sourced into IREF no path, IREF rises to the well clamp and full scale collapses.
     - serious
     - NMOS input diode and NMOS trim copies, folded by a cascoded 1:1 PMOS mirror into the reference and the bias diode.
     - The IREF source of every testbench. Supply rows at typical.
   * - DR-3
     - With M5 at a plain quarter size and the unit current, M4's body effect and the moderate-inversion V_DSAT leave M2 in triode, and the compliance and vcas noise rows fail.
     - serious
     - M5 carries 1.5 times the reference current, about 6.6 times the unit's current density. It was 1/4.42 of the 32-cell reference's W/L, which left M4 only 36.5 mV at 85 C, so it is now 1/4.07 (three W 3.30 um segments), still below a quarter, and vcas sits 19 to 27 mV lower.
     - Compliance row at every corner. The headroom testbench prints V_DS - V_DSAT of M2's top segment, which saturates first, and of M4, on the schematic: M2 80.0 mV at ss_cold and M4 57.5 mV at ff_hot at the least, 50 mV or more for both at every corner and crossing (note on cascode headroom).
   * - DR-4
     - The search compares the last two codes tried, so at IREF 1.00 uA it writes code 13 (+1.14%) where 12 is right.
     - serious
     - After the five bit decisions the procedure measures k and k + 1 and writes the nearer.
     - Trim tests, a known-answer part whose search ends on cleared bits. Full-scale row at every corner.
   * - DR-5
     - Non-finite, overload and zero readings, or a reference far off, still give an end code, and nothing re-measures the written code.
     - serious
     - Readings outside 4 to 14 uA or not finite fail the part, a search ending on code 0 or 31 without a bracket fails, and the chosen code is re-measured against 8.00 uA +/-1.1% before it is written.
     - Trim tests for nan, 9.9E37, 0, ten times off, IREF +/-25% and a drifting part.
   * - DR-6
     - The gate line settles with 14 to 17 ms, so an early reading is low, and ngspice drops the filter resistor's temperature coefficient.
     - moderate
     - The procedure waited 200 ms after power-up and 100 ms after each trial code, which DR-18 found too short, so it now waits 260 ms and 160 ms. The noise bench applies the kit's coefficient to the resistor that it adds.
     - Trim test with a settling part. Noise rows print the resistor value used.
   * - DR-7
     - A transient inherits the operating point's gate line, so a false operating point passes codes, settling and supply.
     - moderate
     - gref and gline are seeded, and each transient prints its figure only when gline starts within 0.02 mV of gref and full scale lies within 5% of its DC value.
     - Codes and step benches.
   * - DR-8
     - The mismatch budget left out the narrow-width factor, so sigma(I)/I is near 1.1% rather than 0.7%.
     - moderate
     - Budget corrected. The unit shows 0.88% in a 40-device tt_mm run, and the major carry stays inside 0.8 LSB.
     - Carry row, 30 samples at tt (worst 0.38 LSB).
   * - DR-9
     - At 10 Hz the filter does not attenuate, and the resistor alone gives about 100 pA/rtHz against the 15 pA/rtHz stretch row.
     - moderate
     - None within the area. The stretch row is printed as unmet.
     - Noise bench, 10 Hz figure (108 pA/rtHz at tt).
   * - R2-1
     - CODE2 and CODE3 swapped in the top level give codes 0, 1, 127, 128 and 255 unchanged, so every transistor row passes while code 4 gives 8 LSB.
     - serious
     - The codes bench also steps 2, 4, 8, 16, 32 and 64, and its error covers every code it steps.
     - Codes bench. The planted fault that swaps CODE2 and CODE3 fails main_function_typical.
   * - R2-2
     - 0.3 fF between each cell's switched node and gline kicks gline by 1 LSB, which recovers with the gate line's time constant of 13 to 27 ms, yet a settling figure taken against the end of the record passes.
     - serious
     - The step bench settles against the DC code-255 current of the same netlist and corner, and refuses a figure when the record ends 0.5 LSB or more from it. gline must be shielded from the switched nodes in the layout.
     - Step bench. With 0.3 fF per cell planted at ff_hot the record ends 1.0 LSB low and no settling figure is printed. The layout rule stands with the array layout in the pending list.
   * - R2-3
     - The nominal trim step is 1.46% against 1.5%, and the carry from code 15 to 16 toggles 31 units, so unit mismatch of about 0.9% makes the worst step exceed the limit in most parts.
     - serious
     - Each trim unit is now 21 W 0.42 um, L 18.3 um segments in series, with V_ov near 0.35 V and about 0.23% current matching where the array's unit has 1.2%. The base grew from 53 to 54 units and the input diode from 65 to 66, so the nominal step is 1.44% and the span 22.3%. The trim mirror's gate area grows to about 0.027 mm², so the macro's area budget rises from 0.1 to about 0.13 mm².
     - The trim mirror alone with 30 samples at tt (trim_block bench), rows trim_step_mismatch (worst 1.491%, where the first design gave 1.644% with 24 of 30 samples over) and the two span rows (worst 22.13%). The whole macro over the same samples gave 1.493% and 22.09%.
   * - R3-1
     - Every full-scale figure used IREF = 1.00 uA, although the production trim exists to absorb a reference error of 20%. One trim step is IREF x 0.1207 uA, 1.81% of full scale at 1.20 uA, so quantisation alone can take 0.9% of the 1.5% limit.
     - serious
     - Rows full_scale_iref_low and full_scale_iref_high run the production procedure with 0.80 and 1.20 uA into IREF at every corner and hold full scale to 7.88 to 8.12 uA. The full-scale bench prints the IREF and trim code that it used.
     - The two rows at every corner, on the extracted array: 8.009 to 8.024 uA at 0.80 uA (code 29) and 7.961 to 7.973 uA at 1.20 uA (code 1), sign-off run in CI. Also at every crossing.
   * - R3-2
     - At ss, 1.62 V, 85 C with OUT at 0.55 V the cascode M4 keeps only about 30 mV of V_DS - V_DSAT, and nothing printed it.
     - moderate
     - The headroom testbench prints M4's margin beside M2's for the MSB cell and a reference cell, at the configured corners and every crossing. Both margins stay positive everywhere, so the bias is not rebalanced.
     - Headroom testbench on the schematic, run by the crossings target (M4 at 37 mV at ss, 1.62 V, 85 C and 36 mV at ff_hot, M2 at 97 mV or more).
   * - R3-3
     - The trim mirror's schematic was 3,200 lines and 197 devices typed once by a script that the project does not hold, so it read as no circuit and could not be checked against a generator.
     - moderate
     - The 21-segment unit is an xschem leaf (trim_unit), an instance array of the kit device whose unit count reaches the kit devices' mult as a parameter. mirror_trim shows the input diode, the base, the five branches, MK, the steering pairs and the fold in 37 devices. No project subcircuit carries m=.
     - Netlist tests. The flattened netlist holds the same 197 devices, nets and mults, and the 30-sample trim_block figures are equal sample for sample before and after (worst step 1.491%, spans 22.20% and 22.13%, schematic, tt).
   * - R3-4
     - The worst trim step over 30 samples was 1.491% against 1.5%, so 30 samples say little of the yield.
     - minor
     - The trim-yield target runs the trim mirror alone over 300 samples outside CI and records every row's share in the trim yield record. No bar is set on it.
     - ``make trim-yield`` (schematic, tt): 300 of 300 samples meet every trim row, worst step 1.486%.
   * - R3-5
     - I_t at trim code 12 spread with a sigma of 2.3% over 30 samples, nearly all from the PMOS fold pair (two W 8 um, L 2 um copies each). With IREF at 0.80 uA, 3 of 30 samples could not reach 1.00 uA at code 31, and with 1.20 uA, 6 of 30 could not come down at code 0.
     - serious
     - P1, P2 and P5 are W 64 um, L 16 um per copy at the same W/L, which cuts their mismatch eightfold. Rows trim_reach_up_mismatch and trim_reach_down_mismatch hold I_t at code 31 with 0.80 uA above, and at code 0 with 1.20 uA below, the 1.0039 uA of 8.00 uA full scale by at least 1%, which covers the array's gain error and the drift between corners.
     - The two reach rows over 30 samples at tt, trim mirror alone on its schematic (worst 1.92% up and 1.60% down, where the first fold gave -2.12% and -3.28%). The sigma at code 12 is 0.30%. The 10 Hz noise fell from 143 to 97 pA/rtHz at ff_hot (noise testbench, schematic).
   * - DR-10
     - Once the array is drawn, every bench of the macro simulates its extracted netlist, where inner nets are named by position, so a probe inside a unit cell voids the run.
     - serious
     - Benches of the macro probe no net inside dac_array. The margins of M2 and M4 moved from the compliance testbench to the headroom testbench, which runs on the schematic only.
     - Compliance row on the extracted array at every corner (0.020% at most). Headroom testbench in the crossings record.
   * - DR-11
     - A listed cell without a layout fails every row of a drawn configuration whose bench holds it, so listing bias_cascode to feed VCAS would fail the array's compliance row.
     - serious
     - The array's configuration lists only dac_array, and its compliance testbench includes the bias cell's netlist itself.
     - array_compliance at every corner, extracted (0.014% at most), and the array's configuration ends SIGNOFF PASS.
   * - DR-12
     - ngspice keeps the first definition of a subcircuit and ignores a later one with only a warning, so a schematic run that includes the array after the configured netlist silently simulates the extracted array.
     - serious
     - The top level no longer includes the array. The noise and carry benches write their own cells file, with the configured array taken out and the schematic array and its estimated wire loads put in. Every command bench fails a run whose log shows a redefined subcircuit.
     - noise_1khz and noise_1khz_schematic, which differ (2.07 and 2.10 pA/rtHz at ff_hot), and carry_dnl on the schematic (0.38 LSB worst of 30). A test runs a deck with a redefined subcircuit and expects the failure.
   * - DR-13
     - signoff appends a row's parameters after a deck and the last .param wins, so a command bench that writes its own defaults after the header would run the IREF rows at 1.00 uA and pass. A configured corner also fixes its resistor and capacitor corner.
     - serious
     - Command benches include the header last. The crossings run from a configuration of their own outside the sign-off folder.
     - A test shows that a header's IREF overrides the bench default. The IREF rows print codes near 29 and 1. The crossings record.
   * - DR-14
     - The 4 fC budget for the charge that a 0-to-255 step puts onto GLINE cannot be read by net name, and the step bench refuses a figure only at about 18 fC, so nothing gated it.
     - serious
     - The gline_charge bench sums C(GLINE, X) (V_X(255) - V_X(0)) over the extracted array's coupling capacitors with the net voltages of two operating points, and a row holds it to 4 fC at every corner. The layout's planted fault draws GLINE's trunk beside D7's without a shield.
     - gline_charge row at every corner, 2.14 fC at most, extracted. The planted layout fault fails it with 22 to 28 fC. The first drawing put 23 fC onto GLINE through OUT's track beside it, which a VSS plate on metal3 now covers.
   * - DR-15
     - Once dac_array has its layout, the configuration simulates the array extracted from the layout alone. A planted fault that rewires one cell in the SPICE array and its generator leaves the layout as it was, so no model figure moves. Moving a cell between bit groups also leaves codes 127 and 128 with their unit counts, so the carry row cannot stand in.
     - serious
     - The model's planted fault patches the layout script and the array generator together and remakes the layout, so that DRC and LVS still pass and only the linearity moves. Two bit-6 cells drawn on bit 5's switch lines make bit 6 62 cells and bit 5 34.
     - The planted fault fails the inl row with 1.94 to 2.25 LSB over the 30 samples, where the design gives 0.26 LSB at most (sign-off run, model). The patched copy passes DRC and LVS.
   * - DR-16
     - Endpoint INL is divided by the endpoint LSB, so a common scale factor cancels, and a model that scales one set of bit currents by the trim law prints the same INL at every trim code. At IREF 1.00 uA the procedure also finds code 12, so untrimmed and trimmed would compare code 12 with itself.
     - serious
     - The model bench runs with IREF at 0.80 uA. Untrimmed is trim code 12, where full scale is near 6.4 uA, and trimmed is the code that the procedure finds on the model, near 29. The array's bit-group currents come from runs of the array alone at each code's reference current, and the bench prints inl_change_lsb.
     - inl and inl_trimmed rows over 30 samples at tt (sign-off run, model): 0.257 LSB untrimmed and 0.238 LSB trimmed at worst, with inl_change_lsb between -0.019 and -0.006 LSB and the search ending on trim code 28 or 29.
   * - DR-17
     - A model bench that searches trim on the whole macro costs about 20 minutes on 8 cores for 30 samples, and a fault on a sampled row runs them again, which leaves nothing of CI's 30 minutes for the rest.
     - serious
     - Each run simulates blocks only, the trim mirror alone at 32 codes and the array alone fed a bench current, searches trim on the model and simulates the whole macro once, at the code found, for fs_error_pct. The array runs on KLU with fixed gmin steps and saves only its output current (note on the model bench's run time).
     - The model bench took about 70 s of one core a run, 33 runs in the sign-off run, and the planted model fault 17 minutes on its two cores for 30 samples. ``.ci/run`` took 1,806 s on 8 cores on a clean clone.
   * - DR-18
     - The gate line's time constant was quoted as 14 to 17 ms. With the array's gates and wiring on the line it is longer, and the models drop the filter resistor's temperature coefficient, which raises it further at -20 C. The procedure's 200 ms and 100 ms waits were set from the shorter figure.
     - minor
     - The gate_line testbench takes R at each corner with the coefficient applied by hand and C_gline from an AC run: 19.3 ms at tt, 27.4 ms at ss_cold and 13.1 ms at ff_hot. At ss_cold the output needs 226 ms after power-up and 132 ms after the search's first write to come within 0.5 LSB, so the waits are now 260 ms and 160 ms.
     - ``make gate-line`` and ``make power-up`` (extracted array), recorded in the record of power-up and trim settling. The power-up transient at ss_cold settles in 221 ms. Trim tests pin both waits against the tails at ss_cold.
   * - DR-19
     - Reading ports only would also drop the filter resistor's noise injection and the gref and gline checks, which are nets of the top level, and the noise row would pass without the resistor term.
     - minor
     - Benches probe no net inside dac_array. Probes of the top level and of the blocks that stay schematic remain.
     - Noise rows, schematic and extracted, each with the resistor term.
   * - DR-20
     - A transmission gate across the filter resistor puts junctions on GLINE, and ngspice's gmin alone then moves GLINE 58 to 105 uV off GREF through the 180 MOhm. The transient benches refuse a start 20 uV off, and the real junction leakage at 85 C would shift full scale by about 0.13 LSB.
     - serious
     - The FAST switch is one W 0.42 um, L 0.15 um nfet_01v8 in an isolated p-well over deep n-well at VDD, its body on GREF, its gate driven to VDD or VSS from FAST through two minimum inverters, all inside gate_filter. Both junctions then sit at V(GLINE) - V(GREF).
     - gline_offset row at every corner (gline_charge testbench, FAST low, codes 255 and 0): 0.0091, 0.0061 and 0.0067 uV at tt, ss_cold and ff_hot against 20 uV (CI sign-off run), and at most 0.0033 uV on the flat macro. The fast_power_up testbench holds power-up within 1 ms and the steps when FAST falls within 0.05 LSB at every corner: 0.288, 0.336 and 0.273 ms to power up at tt, ss_cold and ff_hot, 0.0087 LSB at most when FAST falls after power-up and 0.0075 LSB after a trim write (fast_power_up testbench, extracted leaves, note on fast settle).
   * - DR-23
     - CI took about 30 minutes on 8 cores, 17 of them in the model's planted fault, which reran the 30-sample inl row on two cores. Four leaf configurations and their rows would push it far past that.
     - serious
     - The model's fault is aimed at the project row inl_nominal (INL at tt on the nominal model run, at most 1 LSB), which reads the model bench's run that the agreement row already makes. ``make test`` runs the macro's configuration on six cores beside the leaf configurations, which run one after another on two, and Magic's output goes to a log under ``build/layout``.
     - ``.ci/run`` on a clean clone took 20.7 minutes and 107 CPU-minutes on 8 cores, with every leaf drawn. The macro's rows took 13 minutes and its three planted faults 4.7 minutes, the model's fault 58 s of them. The leaves took 20 minutes one after another on their two cores, 17 of them in the drawn mirror's configuration, whose trim_block runs take about 500 s each. With the flat macro added, the model's mismatch samples no longer simulate the whole macro, the swapped-bit fault is aimed at a DC testbench of the codes (codes_dc, 17 to 22 s a corner, in place of the 280 s codes transient), and trim_block sweeps the trim code in one DC analysis (160 to 173 s a corner on the drawn mirror, from about 500 s). The clean-clone CI then took 23.5 to 28.5 minutes, 122 to 146 CPU-minutes and 17.9 to 18.6 GB at its peak in two runs, with the macro on four cores beside the flat macro and the leaves on two.
   * - DR-25
     - The noise bench added the filter's 4kT/R as one current across the whole chain of twelve resistors, although the resistors' own capacitance to the substrate makes the chain a distributed line at 1 kHz.
     - serious
     - A 1 TOhm probe resistor across each filter resistor makes .noise give that resistor's own transfer to OUT, and each resistor's 4kT/R is added through it with the kit's temperature coefficient applied to each resistor alone. The bench finds the resistors by their model in the configured gate filter, twelve on the schematic and 60 bars on the drawn filter, and orders them from GREF to GLINE.
     - Noise rows, schematic and extracted, and the filter's own row (gate_filter configuration). A noise test checks the probes against nodal analysis of a three-segment chain whose last segment dominates. In the CI sign-off run the noise at 1 kHz is 1.89, 1.76 and 2.08 pA/rtHz at tt, ss_cold and ff_hot (filter, bias and drivers extracted with the array) and 1.94, 1.79 and 2.15 pA/rtHz on the schematics, 2.11 pA/rtHz at most with the filter drawn alone, each with the bars' perimeter capacitance, which the kit's combined models leave out (note on the filter bars' perimeter capacitance). The resistors' terms at 1 kHz grow by only 2% to 14% from the GREF end to the GLINE end, so the chain's own capacitance moves the total little at 1 kHz.
   * - DR-26
     - The schematic figures swapped only the array back to its schematic, so with every leaf drawn noise_1khz_schematic and carry_dnl would run on extracted leaves, still labelled schematic.
     - minor
     - The command benches put every leaf that signoff marks as extracted back on its schematic, with the array's estimated wire loads, and fail a cells file that still holds an extracted subcircuit or lacks a leaf. A leaf's own configuration gets the other leaves on their schematics the same way.
     - noise_1khz_schematic and carry_dnl rows. Cells tests swap a drawn array and filter, and fail a leftover extracted leaf and a leaf with no schematic.
   * - DR-22
     - The top-level route of GLINE between the filter and the array existed only in the flat macro, whose one locked row is the DC full scale, and the array's charge row read the array's own capacitors. A switched line run beside GLINE at the top level would put about 18 fC on it at every edge, and every row would still pass.
     - serious
     - The flat macro's configuration holds its own charge row, gline_charge_flat, at most 4 fC. It sums C(GLINE, X) (V_X(255) - V_X(0)) over every capacitor of the flat extraction, array and top level together, and adds C(GLINE, FAST) VDD for FAST's own edge. GLINE is labelled in the top cell, so the flat netlist keeps its name.
     - gline_charge_flat at every corner: 2.04, 1.96 and 2.15 fC at tt, ss_cold and ff_hot in the CI sign-off run, almost all from OUT through the array's own capacitors. The planted fault gline_top_unshielded draws GLINE's top-level route beside a switched line without its shield and reads 19.6 to 23.7 fC over the corners, while DRC and LVS still pass.
   * - DR-24
     - The parts add up to more than the 0.20 mm² first budgeted for the macro.
     - moderate
     - The budget is 0.25 mm² with an aspect ratio of at most 2. The filter lies on its side between the trim mirror and the array, and the bias and straps fill the column beside them.
     - Project row macro_area and goal aspect_ratio in the flat configuration: 234,162 um², 541.02 by 432.81 um, aspect ratio 1.25 (CI sign-off run).
   * - DR-28
     - The kit's rule capm.10 forbids a capm edge to straddle nwell, diff, tap, poly, li1 or met1, and neither signoff's deck nor Magic's rules hold it. The drawn bias had its MIM over M5, with 148 markers in the kit's form of the rule, while CI reported zero DRC errors. MIM over the trim mirror's strips would break it at every strip.
     - serious
     - No MIM over the mirror or the array. The bias's MIM moved above the M5 stack, over field (note on the MIM over the cascode bias). ``layout/capm_check.py`` runs the kit's form of the rule on the flattened top cell of every drawn GDS in ``make test``, and the missing rule is a 'tool:' row of the pending list.
     - ``make check-capm`` on the five leaves and the top cell: zero markers in each. Its tests pass a capm over field and one inside its plates, and fail a capm with poly and li1 across its edge and a capm over a whole device, in the form of the kit's deck.
   * - DR-29
     - Raising C_gline to 250 pF needed MIM over the mirror or the array, which capm.10 and the array's own metal3 rule out, or 0.076 mm² more of MIM on field.
     - serious
     - C_gline stays as drawn, about 108 pF, and the noise rows keep their figures. The noise testbench now adds each filter bar's perimeter capacitance, which the kit's combined models leave out (note on the filter bars' perimeter capacitance).
     - Noise rows at every corner: 1.89, 1.76 and 2.08 pA/rtHz at 1 kHz at tt, ss_cold and ff_hot with the leaves extracted, and 1.94, 1.79 and 2.15 on the schematics (CI sign-off run), against 4 pA/rtHz.
   * - DR-30
     - The filter's MIM carries GLINE on its metal4 top plates with nothing above them, and Magic's LEF obstructs a layer only over its own paint, so an integrator's metal5 line across the plate would couple about 34 fF onto GLINE, 61 fC at every edge.
     - serious
     - A VSS plate on metal5 covers the filter's whole MIM and GLINE's top-level route. The LEF obstructs metal1 to metal5 over the whole macro outside the pins (note on the macro's LEF obstruction).
     - ``tests/test_lef.py`` reads the built LEF: every port of the macro is a PIN on metal with its antenna areas, and each of metal1 to metal5 is obstructed over the whole macro outside the pins. It rejects a LEF with a hole in the metal5 obstruction and one with a missing pin. signoff's LEF check passes.
   * - DR-31
     - The full-scale bench ran two decks a corner, a 32-code sweep and the corner point, which on the flat macro would be two setups and 33 operating points, about 12 minutes a corner.
     - serious
     - One ngspice session a corner, in pipe mode. The production procedure reads each code that it visits once, since a DC reading repeats exactly, and the session then sets the circuit up again at the corner's supply and temperature for the code found. Both configurations use the same bench. The flat macro's configuration runs after the leaves'.
     - full_scale_macro at every corner: 7.969, 7.962 and 7.974 uA at tt, ss_cold and ff_hot, trim code 12 at each (CI sign-off run). Each flat run reads five codes and the corner point in 168 to 202 s and 4.7 GB. The clean-clone CI took 23.5 to 28.5 minutes, 122 to 146 CPU-minutes and 17.9 to 18.6 GB of used memory at its peak in two runs.
   * - DR-32
     - With C_gline raised to 250 pF, the trim waits without FAST would be too short, and a good part near IREF 0.959 uA would be rejected.
     - serious
     - C_gline stays as drawn (DR-29), so the waits keep their time constants.
     - Trim tests with a settling part, unchanged.
   * - DR-33
     - FAST is low at both codes of the charge row, so its own edge after power-up was never counted.
     - moderate
     - The flat charge row adds C(GLINE, FAST) times VDD.
     - gline_charge_flat at every corner. The flat extraction holds no capacitor between GLINE and FAST, so the term is 0 fC, and the top cell keeps FAST's route away from GLINE and GREF.
