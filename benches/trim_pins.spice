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
