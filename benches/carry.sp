* Meanta major carry: codes 127 and 128 at DC

.include macro.spice

.include tia.spice

.include code255.spice

.include carry_measure.spice
