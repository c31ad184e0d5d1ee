* Trim sweep: the current in vmeasure over the 32 trim codes, and its span and step figures

.control
set num_threads=1

* Sweep the trim code in one DC analysis. The solver is set up and the matrix ordered once, where
* separate operating points did both at every code.
dc vtrimcode 0 31 1
let currents = i(vmeasure)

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

* Write the current at each trim code after the figures, on the sweep's scale
let current = currents
wrdata trim_sweep.txt current
.endc
