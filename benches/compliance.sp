* Meanta compliance: code 255, OUT swept from 0.55 V to 1.4 V

.include macro.spice

.include code255.spice
vhold out 0 0.9

.control
set num_threads=1

* Sweep the output
dc vhold 0.55 1.4 0.05
let iout = -i(vhold)
meas dc highest max iout
meas dc lowest min iout
meas dc middle find iout at=0.9
let change = (highest - lowest) / middle * 100
echo "change_pct = $&change"
.endc
