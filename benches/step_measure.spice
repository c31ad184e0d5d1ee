* Step measure: supply current, settling to the DC full scale and the start checks, on vsense and vdd

.control
set num_threads=1

* Gear integration: trapezoidal rings in the load capacitor's current
option method=gear
save i(vsense) i(vdd) xdut.gline xdut.gref

* DC full scale at code 255 is the final value
op
let full_scale_dc = i(vsense)
set full_scale_dc = "$&full_scale_dc"

tran 5n 6u
let iout = i(vsense)
let idd = -i(vdd)
let lsb = $full_scale_dc / 255

* Supply current at code 0 and at code 255
meas tran idd_code0 avg idd from=2.0u to=2.49u
meas tran idd_code255 avg idd from=5.5u to=5.99u

* Last exits from the 0.5 LSB band around the DC full scale
let low_band = $full_scale_dc - 0.5 * lsb
let high_band = $full_scale_dc + 0.5 * lsb
let low_exit = 0
let high_exit = 0
meas tran low_exit when iout=$&low_band cross=last
meas tran high_exit when iout=$&high_band cross=last
meas tran final avg iout from=5.7u to=5.99u

* Check the start: gline seeded to gref, full scale near its DC value
let gline_offset = abs(v(xdut.gline)[0] - v(xdut.gref)[0])
let final_error = abs(final - $full_scale_dc) / lsb
let settled = low_exit
if high_exit > low_exit
  let settled = high_exit
end
let time = (settled - 2.5e-6) * 1e6
let idd0 = idd_code0 * 1e6
let idd255 = idd_code255 * 1e6
print gline_offset final_error low_exit high_exit
if gline_offset < 2e-5
  if final_error < 0.5
    echo "time_us = $&time"
  else
    echo "step: the current ends $&final_error LSB from its DC value, so no settling figure"
  end
  if final_error < 12.75
    echo "idd_code0_ua = $&idd0"
    echo "idd_code255_ua = $&idd255"
  else
    echo "step: full scale is more than 5% off its DC value, so no supply figure"
  end
else
  echo "step: gline starts $&gline_offset V from gref, so no figure"
end
.endc
