* Estimated wire loads of the schematic array's nets, about 0.08 fF/um of metal over the array
* The drawn array carries its own extracted wiring in their place.
cw_gline xdut.gline 0 0.4p
cw_vcas xdut.vcas 0 0.4p
cw_out out 0 0.4p
cw_gref xdut.gref 0 0.05p
cw_d0 xdut.d0 0 2f
cw_db0 xdut.db0 0 2f
cw_d1 xdut.d1 0 4f
cw_db1 xdut.db1 0 4f
cw_d2 xdut.d2 0 7f
cw_db2 xdut.db2 0 7f
cw_d3 xdut.d3 0 13f
cw_db3 xdut.db3 0 13f
cw_d4 xdut.d4 0 26f
cw_db4 xdut.db4 0 26f
cw_d5 xdut.d5 0 52f
cw_db5 xdut.db5 0 52f
cw_d6 xdut.d6 0 0.1p
cw_db6 xdut.db6 0 0.1p
cw_d7 xdut.d7 0 0.2p
cw_db7 xdut.db7 0 0.2p
