* Meanta top level

.include dac_array.spice

.subckt meanta VDD VSS IREF CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 OUT

* input mirror, trim and fold
xtrim IREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 gref vcas VDD VSS mirror_trim

* gate-line filter
xfilt gref gline VSS gate_filter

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

* Estimated wire loads, about 0.08 fF/um of metal over the array. They go once the array is drawn and extracted.
cw_gline gline VSS 0.4p
cw_vcas vcas VSS 0.4p
cw_out OUT VSS 0.4p
cw_gref gref VSS 0.05p
cw_d0 d0 VSS 2f
cw_db0 db0 VSS 2f
cw_d1 d1 VSS 4f
cw_db1 db1 VSS 4f
cw_d2 d2 VSS 7f
cw_db2 db2 VSS 7f
cw_d3 d3 VSS 13f
cw_db3 db3 VSS 13f
cw_d4 d4 VSS 26f
cw_db4 db4 VSS 26f
cw_d5 d5 VSS 52f
cw_db5 db5 VSS 52f
cw_d6 d6 VSS 0.1p
cw_db6 db6 VSS 0.1p
cw_d7 d7 VSS 0.2p
cw_db7 db7 VSS 0.2p

.ends meanta
