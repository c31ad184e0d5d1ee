* Trim sweep: 32 operating points and the span and step figures, on the current in vmeasure

.control
set num_threads=1

* Step the trim code through its range. Separate operating points converge from the seeds,
* where a DC sweep falls back to gmin stepping at every code. The vectors live in the const
* plot, which every operating point's plot reads and writes through.
let currents = vector(32)
let code = 0
while code < 32
  alter vtrimcode dc=$&code
  op
  let currents[code] = i(vmeasure)
  let code = code + 1
end
setplot const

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

* Write the current at each trim code after the figures, from a plot of its own whose scale is the code
setplot new
let trim_code = vector(32)
let current = const.currents
setscale trim_code
wrdata trim_sweep.txt current
setplot const
.endc
