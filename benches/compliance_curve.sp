* Meanta compliance curve: the compliance testbench, then code 255 over the whole OUT range

.include compliance.sp

.control
set num_threads=1

* Sweep OUT from ground to the supply and write the code-255 current
dc vhold 0 1.8 0.01
let iout = -i(vhold)
wrdata compliance.txt iout
.endc
