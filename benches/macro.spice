* Meanta under test

.include ../spice/meanta.spice

.param trim=12

* supply and reference
vdd vdd 0 {vdd}
iref vdd iref 1u

* Trim code held as volts on trimcode and decoded into the five pin levels
vtrimcode trimcode 0 {trim}
btrim4 st4 0 v={vdd}*(floor((v(trimcode)+0.5)/16)-2*floor((v(trimcode)+0.5)/32))
btrim3 st3 0 v={vdd}*(floor((v(trimcode)+0.5)/8)-2*floor((v(trimcode)+0.5)/16))
btrim2 st2 0 v={vdd}*(floor((v(trimcode)+0.5)/4)-2*floor((v(trimcode)+0.5)/8))
btrim1 st1 0 v={vdd}*(floor((v(trimcode)+0.5)/2)-2*floor((v(trimcode)+0.5)/4))
btrim0 st0 0 v={vdd}*(floor(v(trimcode)+0.5)-2*floor((v(trimcode)+0.5)/2))

* trim pins through 1 kOhm
rtrim4 st4 trim4 1k
rtrim3 st3 trim3 1k
rtrim2 st2 trim2 1k
rtrim1 st1 trim1 1k
rtrim0 st0 trim0 1k

* code pins through 1 kOhm, driven from sc0 to sc7 by the testbench
rcode7 sc7 code7 1k
rcode6 sc6 code6 1k
rcode5 sc5 code5 1k
rcode4 sc4 code4 1k
rcode3 sc3 code3 1k
rcode2 sc2 code2 1k
rcode1 sc1 code1 1k
rcode0 sc0 code0 1k

xdut vdd 0 iref code7 code6 code5 code4 code3 code2 code1 code0 trim4 trim3 trim2 trim1 trim0 out meanta

* The filter's res_xhigh_po can settle on a false operating point, so both ends are seeded.
.nodeset v(xdut.gref)=0.74 v(xdut.gline)=0.74

* The PMOS fold converges only by gmin stepping from a cold start, so its input node is seeded too.
.nodeset v(xdut.xtrim.fold)={vdd-1.1}
