* Code 255 held by DC sources, which a control block may alter
vcode7 sc7 0 {vdd}
vcode6 sc6 0 {vdd}
vcode5 sc5 0 {vdd}
vcode4 sc4 0 {vdd}
vcode3 sc3 0 {vdd}
vcode2 sc2 0 {vdd}
vcode1 sc1 0 {vdd}
vcode0 sc0 0 {vdd}
