* Meanta settling with the switch driver drawn: code 0 to 255 with real edges

* Only the driver is listed as a cell, so the other blocks come in on their schematics here,
* with the schematic array's estimated wire loads
.include ../build/cells/mirror_trim.spice
.include ../build/cells/gate_filter.spice
.include ../build/cells/bias_cascode.spice
.include ../build/cells/dac_array.spice
.include array_wires.spice

.include step.sp
