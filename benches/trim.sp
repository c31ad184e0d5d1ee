* Meanta trim range: 32 trim codes at code 255, OUT held at 0.9 V

.include macro.spice

* Code 255 and OUT held by a source
vcode7 sc7 0 {vdd}
vcode6 sc6 0 {vdd}
vcode5 sc5 0 {vdd}
vcode4 sc4 0 {vdd}
vcode3 sc3 0 {vdd}
vcode2 sc2 0 {vdd}
vcode1 sc1 0 {vdd}
vcode0 sc0 0 {vdd}
vhold out 0 0.9

.control
set num_threads=1

* Sweep the trim code through its range
dc vtrimcode 0 31 1
let currents = -i(vhold)

* Span either side of the middle and the largest step
let middle = (currents[15] + currents[16]) / 2
let span_down = 100 * (1 - currents[0] / middle)
let span_up = 100 * (currents[31] / middle - 1)
let step_max = 0
let code = 0
while code < 31
  let step = 100 * abs(currents[code + 1] - currents[code]) / middle
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end
print currents
echo "span_down_pct = $&span_down"
echo "span_up_pct = $&span_up"
echo "step_max_pct = $&step_max"
.endc
