* Meanta major carry: codes 127 and 128 at DC

.include macro.spice

* TIA input: 0.9 V through 10 kOhm, 20 pF across. vsense reads the current that reaches the amplifier.
vtia tia 0 0.9
vsense tia sense 0
rtia sense out 10k
ctia out tia 20p

* Code sources, set by the control block
vcode7 sc7 0 {vdd}
vcode6 sc6 0 {vdd}
vcode5 sc5 0 {vdd}
vcode4 sc4 0 {vdd}
vcode3 sc3 0 {vdd}
vcode2 sc2 0 {vdd}
vcode1 sc1 0 {vdd}
vcode0 sc0 0 {vdd}

.control
set num_threads=1
* Code 255
op
let high = v(vdd)
set high = "$&high"
let full_scale = i(vsense)
set full_scale = "$&full_scale"

* Code 127
alter vcode7 dc=0
op
let below = i(vsense)
set below = "$&below"

* Code 128
alter vcode7 dc=$high
alter vcode6 dc=0
alter vcode5 dc=0
alter vcode4 dc=0
alter vcode3 dc=0
alter vcode2 dc=0
alter vcode1 dc=0
alter vcode0 dc=0
op
let above = i(vsense)

let lsb = $full_scale / 255
let dnl = abs((above - $below) / lsb - 1)
print lsb dnl
echo "dnl_lsb = $&dnl"
.endc
