* Codes measure: DC full scale, the code steps and the worst error, on the current in vsense

.control
set num_threads=1

* Gear integration: trapezoidal rings in the load capacitor's current
option method=gear
save i(vsense) xdut.gline xdut.gref

* DC full scale at code 255
op
let full_scale_dc = i(vsense)
set full_scale_dc = "$&full_scale_dc"

* Step the codes
tran 5n 27.5u
let iout = i(vsense)
let codes = vector(11)
compose codes values 0 1 2 4 8 16 32 64 127 128 255
let currents = vector(11)
let index = 0
while index < 11
  let stop = (index + 1) * 2.5e-6 - 10e-9
  let start = stop - 0.5e-6
  meas tran level avg iout from=$&start to=$&stop
  let currents[index] = level
  let index = index + 1
end

* Check the start: gline seeded to gref, full scale near its DC value
let gline_offset = abs(v(xdut.gline)[0] - v(xdut.gref)[0])
let full_scale = currents[10]
let full_scale_shift = abs(full_scale / $full_scale_dc - 1)
let lsb = full_scale / 255
let errors = abs(currents - codes * lsb) / lsb
let worst = 0
let index = 0
while index < 10
  if errors[index] > worst
    let worst = errors[index]
  end
  let index = index + 1
end
print currents errors gline_offset full_scale_shift
if gline_offset < 2e-5
  if full_scale_shift < 0.05
    echo "error_lsb = $&worst"
  else
    echo "codes: full scale $&full_scale A is more than 5% off its DC value $full_scale_dc A, so no figure"
  end
else
  echo "codes: gline starts $&gline_offset V from gref, so no figure"
end
.endc
