* Meanta power-up and trim write with FAST

.include ../spice/meanta.spice

* No .option klu: with KLU this transient held its step near 75 ns after the supply ramp, where the
* default solver takes the 10 us allowed

* Defaults. powered=0 ramps VDD and IREF from zero, powered=1 starts at the final levels. FAST starts
* at fast_start, falls at release, rises again at raise and falls again at write_release. The holds
* and the release wait are the production trim's with FAST: 1 ms after power-up, 0.3 ms after a
* write, 0.1 ms after FAST falls.
.param iref=1u powered=0 edge=10u fast_start=1 release=1m raise=1.1m write_release=1.41m fast_edge=1n
.param trim_start=12 trim_write=28 write_at=1.11m trim_edge=1n release_wait=0.1m stop=1.61m
.csparam release={release} raise={raise} write_at={write_at} write_release={write_release}
.csparam release_wait={release_wait} stop={stop}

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

* FAST at the supply's level through 1 kOhm
vfastbit fastbit 0 pwl(0 {fast_start} {release} {fast_start} {release+fast_edge} 0 {raise} 0 {raise+fast_edge} 1
+ {write_release} 1 {write_release+fast_edge} 0)
bfast sfast 0 v=v(vdd)*v(fastbit)
rfast sfast fast 1k

* trim bits: trim_start, then trim_write from write_at
.param s4={floor(trim_start/16)-2*floor(trim_start/32)} w4={floor(trim_write/16)-2*floor(trim_write/32)}
.param s3={floor(trim_start/8)-2*floor(trim_start/16)} w3={floor(trim_write/8)-2*floor(trim_write/16)}
.param s2={floor(trim_start/4)-2*floor(trim_start/8)} w2={floor(trim_write/4)-2*floor(trim_write/8)}
.param s1={floor(trim_start/2)-2*floor(trim_start/4)} w1={floor(trim_write/2)-2*floor(trim_write/4)}
.param s0={trim_start-2*floor(trim_start/2)} w0={trim_write-2*floor(trim_write/2)}
vbit4 bit4 0 pwl(0 {s4} {write_at} {s4} {write_at+trim_edge} {w4})
vbit3 bit3 0 pwl(0 {s3} {write_at} {s3} {write_at+trim_edge} {w3})
vbit2 bit2 0 pwl(0 {s2} {write_at} {s2} {write_at+trim_edge} {w2})
vbit1 bit1 0 pwl(0 {s1} {write_at} {s1} {write_at+trim_edge} {w1})
vbit0 bit0 0 pwl(0 {s0} {write_at} {s0} {write_at+trim_edge} {w0})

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

xdut vdd 0 iref code7 code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 fast out meanta

.include tia.spice

* Seed the filter and the mirror for the settled operating point. From zero supply they only
* start the first iterations and are then released.
.nodeset v(xdut.gref)=0.74 v(xdut.gline)=0.74
.nodeset v(iref)=0.93 v(xdut.vcas)=1.03 v(xdut.xtrim.fold)={vdd-1.1} v(xdut.xtrim.pcas)={vdd-1.15}

.control
set num_threads=1
option method=gear

* Step limit and band
let max_step = 10e-6
let band_lsb = 0.5

* Take the DC full scale at trim code 12 with every source at its final level and FAST low
alterparam powered = 1
alterparam fast_start = 0
alterparam trim_write = 12
reset
op
let fs = i(vsense)
set fs_value = "$&fs"
let fs_ua = fs * 1e6
echo "fs_ua = $&fs_ua"
let offset = 1e6 * (v(xdut.gline) - v(xdut.gref))
echo "gline_gref_uv = $&offset"

* Power up from zero at trim code 12 with FAST high until release, then write code 28 with FAST
* raised again, and lower it after the hold
alterparam powered = 0
alterparam fast_start = 1
alterparam trim_write = 28
reset
save i(vsense) xdut.gline xdut.gref
tran $&max_step $&stop 0 $&max_step
let iout = i(vsense)
let fs = $fs_value
let lsb = fs / 255

* Power-up: the last time outside the band before FAST rises again, against the DC value
let powering = time lt raise
let outside = powering * (abs(iout - fs) gt band_lsb * lsb)
let power_up_ms = 1e3 * vecmax(time * outside)
let before = release - 1e-6
let after_start = release + 20e-6
let after_stop = release + release_wait
meas tran held find i(vsense) at=$&before
meas tran released avg i(vsense) from=$&after_start to=$&after_stop
meas tran gline_held find v(xdut.gline) at=$&before
meas tran gref_held find v(xdut.gref) at=$&before
let power_up_error = (released - fs) / lsb
let power_up_step = abs(released - held) / lsb
let lag = 1e6 * (gline_held - gref_held)
echo "power_up_error_lsb = $&power_up_error"
echo "power_up_release_step_lsb = $&power_up_step"
echo "power_up_gline_gref_uv = $&lag"
if abs(power_up_error) lt band_lsb
  echo "power_up_ms = $&power_up_ms"
else
  echo "fast_power_up: the current is $&power_up_error LSB from its DC value after FAST falls, so no settling figure"
end

* Write: the last time outside the band around the settled value at the end, after the write
let before = write_release - 1e-6
let after_start = write_release + 20e-6
let after_stop = write_release + release_wait
let end_start = stop - 50e-6
meas tran write_held find i(vsense) at=$&before
meas tran write_released avg i(vsense) from=$&after_start to=$&after_stop
meas tran write_end avg i(vsense) from=$&end_start to=$&stop
let write_lsb = write_end / 255
let writing = time ge write_at
let outside = writing * (abs(iout - write_end) gt band_lsb * write_lsb)
let write_ms = 1e3 * (vecmax(time * outside) - write_at)
let write_step = abs(write_released - write_held) / write_lsb
let write_ua = write_end * 1e6
echo "write_fs_ua = $&write_ua"
echo "write_release_step_lsb = $&write_step"
echo "write_ms = $&write_ms"
.endc
