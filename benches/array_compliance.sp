* Meanta array compliance: the drawn array alone at code 255, OUT swept from 0.55 V to 1.4 V

* Only the array is listed in its configuration, so the bias cell comes in on its schematic here
.include ../build/cells/bias_cascode.spice

vdd vdd 0 {vdd}

* Code 255: every D line high and every DB line low, each through 1 kOhm in place of a switch driver
rd0 vdd d0 1k
rd1 vdd d1 1k
rd2 vdd d2 1k
rd3 vdd d3 1k
rd4 vdd d4 1k
rd5 vdd d5 1k
rd6 vdd d6 1k
rd7 vdd d7 1k
rdb0 db0 0 1k
rdb1 db1 0 1k
rdb2 db2 0 1k
rdb3 db3 0 1k
rdb4 db4 0 1k
rdb5 db5 0 1k
rdb6 db6 0 1k
rdb7 db7 0 1k

* The host's 1.00 uA into the 32 reference cells, with GLINE on GREF as the filter holds it at DC.
* The cascode bias diode gets 1.5 times the reference current, as the fold feeds it in the macro.
iref vdd gref 1u
ibias vdd vcas 1.5u
xbias vcas 0 bias_cascode

xarr out vdd d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 gref gref vcas 0 dac_array

vhold out 0 0.9

.nodeset v(gref)=0.74 v(vcas)=1.03

.control
set num_threads=1

* Sweep the output
dc vhold 0.55 1.4 0.05
let iout = -i(vhold)
meas dc highest max iout
meas dc lowest min iout
meas dc middle find iout at=0.9
let change = (highest - lowest) / middle * 100
let full_scale = middle * 1e6
echo "iout_ua = $&full_scale"
echo "change_pct = $&change"
.endc
