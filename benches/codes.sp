* Meanta codes: 0, 1, 2, 4 ... 64, 127, 128, 255 stepped with real edges

.include macro.spice

* Return to the default solver for this transient. With the drawn filter and the FAST switch in
* place, KLU took several times longer per step than the default solver.
.option sparse

.include tia.spice

* Code sequence, one step every 2.5 us: 0 1 2 4 8 16 32 64 127 128 255.
* DC value is code 255 for the reference operating point; the transient starts at code 0.
.param step=2.5u edge=1n
vcode0 sc0 0 dc {vdd} pwl(0 0 {1*step} 0 {1*step+edge} {vdd} {2*step} {vdd} {2*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode1 sc1 0 dc {vdd} pwl(0 0 {2*step} 0 {2*step+edge} {vdd} {3*step} {vdd} {3*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode2 sc2 0 dc {vdd} pwl(0 0 {3*step} 0 {3*step+edge} {vdd} {4*step} {vdd} {4*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode3 sc3 0 dc {vdd} pwl(0 0 {4*step} 0 {4*step+edge} {vdd} {5*step} {vdd} {5*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode4 sc4 0 dc {vdd} pwl(0 0 {5*step} 0 {5*step+edge} {vdd} {6*step} {vdd} {6*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode5 sc5 0 dc {vdd} pwl(0 0 {6*step} 0 {6*step+edge} {vdd} {7*step} {vdd} {7*step+edge} 0 {8*step} 0 {8*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode6 sc6 0 dc {vdd} pwl(0 0 {7*step} 0 {7*step+edge} {vdd} {9*step} {vdd} {9*step+edge} 0 {10*step} 0 {10*step+edge} {vdd})
vcode7 sc7 0 dc {vdd} pwl(0 0 {9*step} 0 {9*step+edge} {vdd})

.include codes_measure.spice
