* Meanta codes at DC: 0, 1, 2, 4 ... 128 and 255 as operating points, OUT held at 0.9 V

.include macro.spice

.include code255.spice
vhold hold 0 0.9
vmeasure hold out 0

.include codes_dc_measure.spice
