* Meanta step: code 0 to 255 with real edges, settling and supply current

.include macro.spice

* Return to the default solver for this transient. With the drawn filter and the FAST switch in
* place, KLU took several times longer per step than the default solver.
.option sparse

.include tia.spice

* Every bit rises at 2.5 us. DC value is code 255 for the reference operating point.
.param rise=2.5u edge=1n
vcode7 sc7 0 dc {vdd} pwl(0 0 {rise} 0 {rise+edge} {vdd})
vcode6 sc6 0 dc {vdd} pwl(0 0 {rise} 0 {rise+edge} {vdd})
vcode5 sc5 0 dc {vdd} pwl(0 0 {rise} 0 {rise+edge} {vdd})
vcode4 sc4 0 dc {vdd} pwl(0 0 {rise} 0 {rise+edge} {vdd})
vcode3 sc3 0 dc {vdd} pwl(0 0 {rise} 0 {rise+edge} {vdd})
vcode2 sc2 0 dc {vdd} pwl(0 0 {rise} 0 {rise+edge} {vdd})
vcode1 sc1 0 dc {vdd} pwl(0 0 {rise} 0 {rise+edge} {vdd})
vcode0 sc0 0 dc {vdd} pwl(0 0 {rise} 0 {rise+edge} {vdd})

.include step_measure.spice
