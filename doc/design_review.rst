Design review
=============

The plan was reviewed twice before design work by reviewers who had only the specification and the plan. The first review found DR-1 to DR-9. The second added R2-1 to R2-3, each worked through the plan by hand and then checked here with the shortest simulation that shows it. Every case below held for the plan. No limit of the specification was eased to meet any of them.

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
     - M5 is 1/4.42 of the 32-cell reference's W/L and carries 1.5 times the reference current, about 6.6 times the unit's current density.
     - Compliance row at every corner, with V_DS2 - V_DSAT2 printed (104 mV at ss_cold).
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
     - The procedure waits 200 ms after power-up and 100 ms after each trial code. The noise bench applies the kit's coefficient to the resistor that it adds.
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
     - 0.3 fF between each cell's switched node and gline kicks gline by 1 LSB, which recovers with the 14 ms filter, yet a settling figure taken against the end of the record passes.
     - serious
     - The step bench settles against the DC code-255 current of the same netlist and corner, and refuses a figure when the record ends 0.5 LSB or more from it. gline must be shielded from the switched nodes in the layout.
     - Step bench. With 0.3 fF per cell planted at ff_hot the record ends 1.0 LSB low and no settling figure is printed. The layout rule stands with the array layout in the pending list.
   * - R2-3
     - The nominal trim step is 1.46% against 1.5%, and the carry from code 15 to 16 toggles 31 units, so unit mismatch of about 0.9% makes the worst step exceed the limit in most parts.
     - serious
     - Each trim unit is now 21 W 0.42 um, L 18.3 um segments in series, with V_ov near 0.35 V and about 0.23% current matching where the array's unit has 1.2%. The base grew from 53 to 54 units and the input diode from 65 to 66, so the nominal step is 1.44% and the span 22.3%. The trim mirror's gate area grows to about 0.027 mm², so the macro's area budget rises from 0.1 to about 0.13 mm².
     - The trim mirror alone with 30 samples at tt (trim_block bench), rows trim_step_mismatch (worst 1.491%, where the first design gave 1.644% with 24 of 30 samples over) and the two span rows (worst 22.13%). The whole macro over the same samples gave 1.493% and 22.09%.
