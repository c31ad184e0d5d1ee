* Meanta harness: supply, reference, pins and the instance under test

* Defaults, which the corner's and a row's parameters override
.param trim=12 iref=1u fast_high=0

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref {iref}

.include trim_pins.spice

* code pins through 1 kOhm, driven from sc0 to sc7 by the testbench
rcode7 sc7 code7 1k
rcode6 sc6 code6 1k
rcode5 sc5 code5 1k
rcode4 sc4 code4 1k
rcode3 sc3 code3 1k
rcode2 sc2 code2 1k
rcode1 sc1 code1 1k
rcode0 sc0 code0 1k

* FAST through 1 kOhm, low so that the filter is in, unless a run sets fast_high=1
vfast sfast 0 {fast_high*vdd}
rfast sfast fast 1k

xdut vdd 0 iref code7 code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 fast out meanta

* The filter's res_xhigh_po can settle on a false operating point, so both ends are seeded.
.nodeset v(xdut.gref)=0.74 v(xdut.gline)=0.74
