* Meanta power-up and trim-write settling

.include ../spice/meanta.spice

* Defaults. powered=0 ramps VDD and IREF from zero, powered=1 starts at the final levels.
.param iref=1u powered=0 edge=10u trim_edge=1u trim_start=12 trim_write=12 write_at=1 back_at=2

* supply and reference, ramping together
vdd vdd 0 pwl(0 {powered*vdd} {edge} {vdd})
iref vdd iref pwl(0 {powered*iref} {edge} {iref})

* code 255, every pin through 1 kOhm to the supply
rcode7 vdd code7 1k
rcode6 vdd code6 1k
rcode5 vdd code5 1k
rcode4 vdd code4 1k
rcode3 vdd code3 1k
rcode2 vdd code2 1k
rcode1 vdd code1 1k
rcode0 vdd code0 1k

* trim bits: trim_start, trim_write from write_at, trim_start again from back_at
.param s4={floor(trim_start/16)-2*floor(trim_start/32)} w4={floor(trim_write/16)-2*floor(trim_write/32)}
.param s3={floor(trim_start/8)-2*floor(trim_start/16)} w3={floor(trim_write/8)-2*floor(trim_write/16)}
.param s2={floor(trim_start/4)-2*floor(trim_start/8)} w2={floor(trim_write/4)-2*floor(trim_write/8)}
.param s1={floor(trim_start/2)-2*floor(trim_start/4)} w1={floor(trim_write/2)-2*floor(trim_write/4)}
.param s0={trim_start-2*floor(trim_start/2)} w0={trim_write-2*floor(trim_write/2)}
vbit4 bit4 0 pwl(0 {s4} {write_at} {s4} {write_at+trim_edge} {w4} {back_at} {w4} {back_at+trim_edge} {s4})
vbit3 bit3 0 pwl(0 {s3} {write_at} {s3} {write_at+trim_edge} {w3} {back_at} {w3} {back_at+trim_edge} {s3})
vbit2 bit2 0 pwl(0 {s2} {write_at} {s2} {write_at+trim_edge} {w2} {back_at} {w2} {back_at+trim_edge} {s2})
vbit1 bit1 0 pwl(0 {s1} {write_at} {s1} {write_at+trim_edge} {w1} {back_at} {w1} {back_at+trim_edge} {s1})
vbit0 bit0 0 pwl(0 {s0} {write_at} {s0} {write_at+trim_edge} {w0} {back_at} {w0} {back_at+trim_edge} {s0})

* trim pins at the supply's level, through 1 kOhm
btrim4 st4 0 v=v(vdd)*v(bit4)
btrim3 st3 0 v=v(vdd)*v(bit3)
btrim2 st2 0 v=v(vdd)*v(bit2)
btrim1 st1 0 v=v(vdd)*v(bit1)
btrim0 st0 0 v=v(vdd)*v(bit0)
rtrim4 st4 trim4 1k
rtrim3 st3 trim3 1k
rtrim2 st2 trim2 1k
rtrim1 st1 trim1 1k
rtrim0 st0 trim0 1k

* FAST held low through 1 kOhm, so the filter is in throughout
vfast sfast 0 0
rfast sfast fast 1k

xdut vdd 0 iref code7 code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 fast out meanta

.include tia.spice

* Seed the filter and the mirror for the settled operating points. From zero supply they only
* start the first iterations and are then released.
.nodeset v(xdut.gref)=0.74 v(xdut.gline)=0.74
.nodeset v(iref)=0.93 v(xdut.vcas)=1.03 v(xdut.xtrim.fold)={vdd-1.1} v(xdut.xtrim.pcas)={vdd-1.15}

.control
set num_threads=1
option method=gear noinit

* Set the run lengths, in seconds, and the band
let power_stop = 0.4
let write_at = 1e-3
let back_at = 0.251
let write_stop = 0.501
let max_step = 2e-4
let band_lsb = 0.5

* Take the DC full scale at trim codes 12, 0 and 31 with every source at its final level
alterparam powered = 1
foreach code 12 0 31
  alterparam trim_start = $code
  reset
  op
  let fs = i(vsense)
  set fs_trim$code = "$&fs"
  let fs_ua = fs * 1e6
  echo "fs_trim{$code}_ua = $&fs_ua"
end

* Power up from zero at trim code 12
alterparam powered = 0
alterparam trim_start = 12
reset
option method=gear noinit
save i(vsense) xdut.gline xdut.gref
tran $&max_step $&power_stop 0 $&max_step
let iout = i(vsense)
let lsb = $fs_trim12 / 255
let outside = abs(iout - $fs_trim12) gt band_lsb * lsb
let last_outside = vecmax(time * outside)
let end_error = (iout[length(iout) - 1] - $fs_trim12) / lsb
let gline_end_mv = 1e3 * (v(xdut.gref)[length(iout) - 1] - v(xdut.gline)[length(iout) - 1])
let settle_ms = 1e3 * last_outside
echo "end_error_power_up_lsb = $&end_error"
echo "gline_below_gref_power_up_mv = $&gline_end_mv"
if abs(end_error) < band_lsb
  echo "settle_power_up_ms = $&settle_ms"
else
  echo "power_up: the current ends $&end_error LSB from its DC value, so no settling figure"
end

* Write trim code 31 to a settled part at code 0, then 0 again
alterparam powered = 1
alterparam trim_start = 0
alterparam trim_write = 31
alterparam write_at = $&write_at
alterparam back_at = $&back_at
reset
option method=gear noinit
save i(vsense) xdut.gline xdut.gref
tran $&max_step $&write_stop 0 $&max_step
let iout = i(vsense)
let up = (time ge write_at) * (time lt back_at)
let down = time ge back_at
let lsb_up = $fs_trim31 / 255
let lsb_down = $fs_trim0 / 255
let outside_up = up * (abs(iout - $fs_trim31) gt band_lsb * lsb_up)
let outside_down = down * (abs(iout - $fs_trim0) gt band_lsb * lsb_down)
let settle_up_ms = 1e3 * (vecmax(time * outside_up) - write_at)
let settle_down_ms = 1e3 * (vecmax(time * outside_down) - back_at)
let before_back_at = back_at - 1e-6
meas tran iout_up_end find i(vsense) at=$&before_back_at
let at_end = iout[length(iout) - 1]
let end_error_up = (iout_up_end - $fs_trim31) / lsb_up
let end_error_down = (at_end - $fs_trim0) / lsb_down
echo "end_error_up_lsb = $&end_error_up"
echo "end_error_down_lsb = $&end_error_down"
if abs(end_error_up) < band_lsb
  echo "settle_up_ms = $&settle_up_ms"
else
  echo "trim write 0 to 31: the current ends $&end_error_up LSB from its DC value, so no settling figure"
end
if abs(end_error_down) < band_lsb
  echo "settle_down_ms = $&settle_down_ms"
else
  echo "trim write 31 to 0: the current ends $&end_error_down LSB from its DC value, so no settling figure"
end
.endc
