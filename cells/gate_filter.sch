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
T {Fast-settle switch MS
Minimum W 0.42 L 0.15 nfet, so its channel charge stays near 0.3 fC.
It sits in an isolated p-well over deep n-well at VDD, with its body
on GREF, so both junctions see V(GLINE) - V(GREF), about 0 V, and no
leakage or gmin current reaches GLINE.
With FAST high it bypasses the resistor chain, and GLINE follows
GREF through the reference's 1/gm in about 10 us.} 1180 -620 0 0 0.25 0.25 {}
T {NF1/PF1 and NF2/PF2, minimum inverters
that drive MS's gate fully to VDD or VSS.
PMOS W 0.84, twice the NMOS, for a
threshold near mid-supply.} 420 -620 0 0 0.25 0.25 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 520 -300 0 0 {name=NF1
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 520 -440 0 0 {name=PF1
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 540 -330 0 0 {name=lf1 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 500 -300 0 0 {name=lf2 sig_type=std_logic lab=FAST}
C {devices/lab_pin.sym} 540 -270 0 0 {name=lf3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 -470 0 0 {name=lf4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 540 -410 0 0 {name=lf5 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 500 -440 0 0 {name=lf6 sig_type=std_logic lab=FAST}
N 540 -300 580 -300 {lab=VSS}
C {devices/lab_pin.sym} 580 -300 0 1 {name=lf7 sig_type=std_logic lab=VSS}
N 540 -440 580 -440 {lab=VDD}
C {devices/lab_pin.sym} 580 -440 0 1 {name=lf8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 760 -300 0 0 {name=NF2
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -440 0 0 {name=PF2
L=0.15
W=0.84
nf=1
mult=1
ad=0.2436
pd=2.26
as=0.2436
ps=2.26
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 780 -330 0 0 {name=lf9 sig_type=std_logic lab=sw}
C {devices/lab_pin.sym} 740 -300 0 0 {name=lf10 sig_type=std_logic lab=fastb}
C {devices/lab_pin.sym} 780 -270 0 0 {name=lf11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -470 0 0 {name=lf12 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -410 0 0 {name=lf13 sig_type=std_logic lab=sw}
C {devices/lab_pin.sym} 740 -440 0 0 {name=lf14 sig_type=std_logic lab=fastb}
N 780 -300 820 -300 {lab=VSS}
C {devices/lab_pin.sym} 820 -300 0 1 {name=lf15 sig_type=std_logic lab=VSS}
N 780 -440 820 -440 {lab=VDD}
C {devices/lab_pin.sym} 820 -440 0 1 {name=lf16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=MS
L=0.15
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=lf17 sig_type=std_logic lab=GLINE}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=lf18 sig_type=std_logic lab=sw}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=lf19 sig_type=std_logic lab=GREF}
N 1060 -400 1100 -400 {lab=GREF}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=lf20 sig_type=std_logic lab=GREF}
C {devices/ipin.sym} 140 -120 0 0 {name=p4 lab=FAST}
C {devices/iopin.sym} 140 -80 2 0 {name=p5 lab=VDD}
