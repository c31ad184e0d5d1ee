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

* Headroom of the MSB cell's source stack at the bottom of the range
alter vhold dc=0.55
op
let vds2 = v(xdut.xarr.xb7_0.src)
let vdsat2 = @m.xdut.xarr.xb7_0.xm2a.msky130_fd_pr__nfet_01v8[vdsat]
let margin = (vds2 - vdsat2) * 1000
print vds2 vdsat2
echo "vds2_margin_mv = $&margin"
.endc
