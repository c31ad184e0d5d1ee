* Meanta compliance with the cascode bias drawn: code 255, OUT swept from 0.55 V to 1.4 V

* Only the bias is listed as a cell, so the other blocks come in on their schematics here,
* with the schematic array's estimated wire loads
.include ../build/cells/mirror_trim.spice
.include ../build/cells/gate_filter.spice
.include ../build/cells/switch_driver.spice
.include ../build/cells/dac_array.spice
.include array_wires.spice

.include compliance.sp
