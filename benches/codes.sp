* Meanta codes: 0, 1, 2, 4 ... 64, 127, 128, 255 stepped with real edges

.include macro.spice

.include tia.spice

* Code sequence, one step every 2.5 us: 0 1 2 4 8 16 32 64 127 128 255.
* DC value is code 255 for the reference operating point; the transient starts at code 0.
.param step=2.5u edge=1n
vcode0 sc0 0 dc {vdd} pwl(0 0 {1*step} 0 {1*step+edge} {vdd} {2*step} {vdd} {2*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode1 sc1 0 dc {vdd} pwl(0 0 {2*step} 0 {2*step+edge} {vdd} {3*step} {vdd} {3*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode2 sc2 0 dc {vdd} pwl(0 0 {3*step} 0 {3*step+edge} {vdd} {4*step} {vdd} {4*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode3 sc3 0 dc {vdd} pwl(0 0 {4*step} 0 {4*step+edge} {vdd} {5*step} {vdd} {5*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode4 sc4 0 dc {vdd} pwl(0 0 {5*step} 0 {5*step+edge} {vdd} {6*step} {vdd} {6*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode5 sc5 0 dc {vdd} pwl(0 0 {6*step} 0 {6*step+edge} {vdd} {7*step} {vdd} {7*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode6 sc6 0 dc {vdd} pwl(0 0 {7*step} 0 {7*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode7 sc7 0 dc {vdd} pwl(0 0 {9*step} 0 {9*step+edge} {vdd})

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
