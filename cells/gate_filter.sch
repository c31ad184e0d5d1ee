v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate-line filter} 140 -400 0 0 0.5 0.5 {}
T {Twelve res_xhigh_po W 0.35 L 2035 um in series, 180 MOhm in all
sqrt(R) C of at least 1.1e-6 at the fast hot corner keeps the
resistor noise near 2 pA/rtHz at 1 kHz.
The symbol shows 11.6 MOhm per segment from the sheet resistance.
The kit model narrows the width to about 0.27 um and gives 15 MOhm.} 270 0 0 0 0.25 0.25 {}
T {39 MIM units of 30 x 30 um, 70 pF
With about 30 pF of array gate
the corner is near 9 Hz.} 1860 0 0 0 0.25 0.25 {}
N 300 -180 300 -40 {lab=VSS}
N 440 -180 440 -40 {lab=VSS}
N 580 -180 580 -40 {lab=VSS}
N 720 -180 720 -40 {lab=VSS}
N 860 -180 860 -40 {lab=VSS}
N 1000 -180 1000 -40 {lab=VSS}
N 1140 -180 1140 -40 {lab=VSS}
N 1280 -180 1280 -40 {lab=VSS}
N 1420 -180 1420 -40 {lab=VSS}
N 1560 -180 1560 -40 {lab=VSS}
N 1700 -180 1700 -40 {lab=VSS}
N 1840 -180 1840 -40 {lab=VSS}
N 330 -200 370 -200 {lab=r1}
N 370 -200 410 -200 {lab=r1}
N 470 -200 510 -200 {lab=r2}
N 510 -200 550 -200 {lab=r2}
N 610 -200 650 -200 {lab=r3}
N 650 -200 690 -200 {lab=r3}
N 750 -200 790 -200 {lab=r4}
N 790 -200 830 -200 {lab=r4}
N 890 -200 930 -200 {lab=r5}
N 930 -200 970 -200 {lab=r5}
N 1030 -200 1070 -200 {lab=r6}
N 1070 -200 1110 -200 {lab=r6}
N 1170 -200 1210 -200 {lab=r7}
N 1210 -200 1250 -200 {lab=r7}
N 1310 -200 1350 -200 {lab=r8}
N 1350 -200 1390 -200 {lab=r8}
N 1450 -200 1490 -200 {lab=r9}
N 1490 -200 1530 -200 {lab=r9}
N 1590 -200 1630 -200 {lab=r10}
N 1630 -200 1670 -200 {lab=r10}
N 1730 -200 1770 -200 {lab=r11}
N 1770 -200 1810 -200 {lab=r11}
N 140 -200 270 -200 {lab=GREF}
N 1870 -200 2000 -200 {lab=GLINE}
N 2000 -200 2140 -200 {lab=GLINE}
N 2000 -200 2000 -150 {lab=GLINE}
N 140 -40 300 -40 {lab=VSS}
N 300 -40 440 -40 {lab=VSS}
N 440 -40 580 -40 {lab=VSS}
N 580 -40 720 -40 {lab=VSS}
N 720 -40 860 -40 {lab=VSS}
N 860 -40 1000 -40 {lab=VSS}
N 1000 -40 1140 -40 {lab=VSS}
N 1140 -40 1280 -40 {lab=VSS}
N 1280 -40 1420 -40 {lab=VSS}
N 1420 -40 1560 -40 {lab=VSS}
N 1560 -40 1700 -40 {lab=VSS}
N 1700 -40 1840 -40 {lab=VSS}
N 1840 -40 2000 -40 {lab=VSS}
N 2000 -90 2000 -40 {lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 -200 1 1 {name=R1
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 440 -200 1 1 {name=R2
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 580 -200 1 1 {name=R3
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 720 -200 1 1 {name=R4
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 860 -200 1 1 {name=R5
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 -200 1 1 {name=R6
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1140 -200 1 1 {name=R7
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1280 -200 1 1 {name=R8
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1420 -200 1 1 {name=R9
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1560 -200 1 1 {name=R10
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1700 -200 1 1 {name=R11
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_xhigh_po.sym} 1840 -200 1 1 {name=R12
W=0.35
L=2035
model=res_xhigh_po
spiceprefix=X
mult=1}
C {devices/lab_wire.sym} 370 -200 0 0 {name=l1 sig_type=std_logic lab=r1}
C {devices/lab_wire.sym} 510 -200 0 0 {name=l2 sig_type=std_logic lab=r2}
C {devices/lab_wire.sym} 650 -200 0 0 {name=l3 sig_type=std_logic lab=r3}
C {devices/lab_wire.sym} 790 -200 0 0 {name=l4 sig_type=std_logic lab=r4}
C {devices/lab_wire.sym} 930 -200 0 0 {name=l5 sig_type=std_logic lab=r5}
C {devices/lab_wire.sym} 1070 -200 0 0 {name=l6 sig_type=std_logic lab=r6}
C {devices/lab_wire.sym} 1210 -200 0 0 {name=l7 sig_type=std_logic lab=r7}
C {devices/lab_wire.sym} 1350 -200 0 0 {name=l8 sig_type=std_logic lab=r8}
C {devices/lab_wire.sym} 1490 -200 0 0 {name=l9 sig_type=std_logic lab=r9}
C {devices/lab_wire.sym} 1630 -200 0 0 {name=l10 sig_type=std_logic lab=r10}
C {devices/lab_wire.sym} 1770 -200 0 0 {name=l11 sig_type=std_logic lab=r11}
C {devices/ipin.sym} 140 -200 0 0 {name=p1 lab=GREF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -120 0 0 {name=C1
W=30
L=30
MF=39
model=cap_mim_m3_1
spiceprefix=X}
C {devices/opin.sym} 2140 -200 0 0 {name=p2 lab=GLINE}
C {devices/iopin.sym} 140 -40 2 0 {name=p3 lab=VSS}
