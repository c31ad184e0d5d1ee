* Meanta reference loop: step response of gref to a 5% step of its current

.include macro.spice

.include tia.spice

.include code255.spice

* 50 nA more into gref at 2 us, with a 1 ns edge. The step skips the input mirror, whose IREF node settles with about 30 us.
istep vdd xdut.gref pwl(0 0 2u 0 2.001u 50n)

.control
set num_threads=1
option method=gear
save xdut.gref
tran 2n 12u

* Size of the step, its peak and its last exit from a 2% band
meas tran before avg v(xdut.gref) from=1.5u to=1.99u
meas tran after avg v(xdut.gref) from=11u to=11.99u
meas tran peak max v(xdut.gref) from=2u to=12u
let step = after - before
let overshoot = 100 * (peak - after) / step
let band = after - 0.02 * step
meas tran entry when v(xdut.gref)=$&band cross=last
let settle = (entry - 2e-6) * 1e6
let step_mv = step * 1000
echo "gref_step_mv = $&step_mv"
echo "overshoot_pct = $&overshoot"
echo "settle_us = $&settle"
.endc
