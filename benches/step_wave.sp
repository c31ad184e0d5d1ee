* Meanta step waveform: the settle testbench, then its 0 to 255 step written out

.include step.sp

* The measure replaces the transient's time vector, so the transient is run again.
.control
set num_threads=1
tran 5n 6u
let iout = i(vsense)
let final_value = 0 * iout + $full_scale_dc
set wr_singlescale
wrdata step.txt iout final_value
.endc
