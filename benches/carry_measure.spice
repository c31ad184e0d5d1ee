* Carry measure: codes 255, 127 and 128 at DC and the major-carry DNL, on the current in vsense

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
