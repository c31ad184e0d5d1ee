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

* antenna diodes, 1.5 x 1.5 um, drawn in the top cell
* The mirror's TRIM tracks reach the steering inverters on metal3 alone, and the array's
* switch-line slots of bits 0 to 4 reach their few switch gates on metal2 alone, so each track
* and each slot has a diode. Bits 1 to 4 have a slot in each of the two middle rows.
* At 2.25 um2 one diode lifts a net's limit from 400 to 5,350, above the worst slot's ratio of 4,272,
* and adds about 2 fF to the line.
xdant_trim0 VSS TRIM0 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_trim1 VSS TRIM1 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_trim2 VSS TRIM2 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_trim3 VSS TRIM3 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_trim4 VSS TRIM4 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_d0_0 VSS d0 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_db0_0 VSS db0 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_d1_0 VSS d1 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_d1_1 VSS d1 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_db1_0 VSS db1 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_db1_1 VSS db1 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_d2_0 VSS d2 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_d2_1 VSS d2 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_db2_0 VSS db2 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_db2_1 VSS db2 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_d3_0 VSS d3 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_d3_1 VSS d3 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_db3_0 VSS db3 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_db3_1 VSS db3 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_d4_0 VSS d4 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_d4_1 VSS d4 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_db4_0 VSS db4 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6
xdant_db4_1 VSS db4 sky130_fd_pr__diode_pw2nd_05v5 area=2.25 perim=6

.ends meanta
