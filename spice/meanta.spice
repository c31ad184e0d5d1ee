* Meanta top level

.subckt meanta VDD VSS IREF CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 FAST OUT

* input mirror, trim and fold
xtrim IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 gref vcas VDD VSS mirror_trim

* gate-line filter, bypassed while FAST is high
xfilt gref gline VSS FAST VDD gate_filter

* cascode bias
xbias vcas VSS bias_cascode

* switch drivers
xdrv0 CODE0 d0 db0 VDD VSS switch_driver
xdrv1 CODE1 d1 db1 VDD VSS switch_driver
xdrv2 CODE2 d2 db2 VDD VSS switch_driver
xdrv3 CODE3 d3 db3 VDD VSS switch_driver
xdrv4 CODE4 d4 db4 VDD VSS switch_driver
xdrv5 CODE5 d5 db5 VDD VSS switch_driver
xdrv6 CODE6 d6 db6 VDD VSS switch_driver
xdrv7 CODE7 d7 db7 VDD VSS switch_driver

* current array
xarr OUT VDD d0 d1 d2 d3 d4 d5 d6 d7 db0 db1 db2 db3 db4 db5 db6 db7 gline gref vcas VSS dac_array

.ends meanta
