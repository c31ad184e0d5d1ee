# Antenna ratios of the macro's top cell

## Failure

Magic's antenna check on the first cut of the top cell (`load meanta; select top cell; extract do local; extract all; antennacheck`) reported 21 violations, 10 on metal2 and 11 on metal3. The same check on each leaf alone gave 18 on the current array and 3 on the trim mirror, so the top level added none, but it removed none either.

## Cause

Eight of the array's metal3 violations were its switch-line trunks of bits 0 to 3, 141 um of metal3 each that reach only a few switch gates. The top cell joined each driver to its trunk through metal4, so the trunk met the driver's drains only after metal4 was etched. The other violations lie inside the leaves: the array's switch-line slots on metal2 (10), which join their trunks only at metal3, and three of the trim mirror's TRIM tracks on metal3, which reach the steering pairs' inverter gates with no diffusion.

## Fix

Each driver is placed level with a free band of metal2 across the array's trunks (read from the array's .mag file at run time), and its D and DB run straight to their trunks on metal2 and a via2. The drivers' drains then protect the trunks from metal2 on, and six of the eight trunk violations go. The antenna check on the top cell now reports 15: bit 0's two trunks (ratio 3,810 against the 3,029 that the drains allow), the array's 10 slot violations and the mirror's 3. These are inside the leaves, where a diode or a jump to a higher metal beside the gates must be drawn. The long TRIM and FAST runs of the top level step up to metal4 just before the leaf that holds their gates and add no violation.
