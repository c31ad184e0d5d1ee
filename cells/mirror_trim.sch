v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input mirror, trim and fold} -200 -760 0 0 0.5 0.5 {}
T {Every NMOS branch is the trim unit (21 segments of
W 0.42 L 18.3 in series) with units set to its size.
I_t = IREF (54 + k) / 66 for trim code k, a step of
1.44% and a span of 22.3% either way at IREF 1 uA.} -200 -680 0 0 0.25 0.25 {}
T {Input diode MI, 66 units
15.2 nA a unit at IREF 1 uA.
66 against the base of 54
sets the step and the span.} 40 320 0 0 0.25 0.25 {}
T {Base branch MN, 54 units
SN is always on into the fold
and SND always off, so the base
sees the same switch drop as
each trim branch. Both carry
mult 54, one switch per unit.} 420 320 0 0 0.25 0.25 {}
T {Trim branches MT0 to MT4, 1, 2, 4, 8 and 16 units
ST sinks the branch from the fold when its bit is set,
SD dumps it to VDD when cleared, so the branch node
never collapses and IREF sees the same load at every
code. Each switch has the branch's mult (W 0.42 L 0.15
a unit), so every unit sits behind an identical switch
and the ratio is set by unit count alone.
NI/PI, minimum size, make each bit's complement.} 840 320 0 0 0.25 0.25 {}
T {MK, 16 units
About 0.24 uA into the
PK diode, which sets pcas.} 3340 320 0 0 0.25 0.25 {}
T {PK, W 1 L 5 diode
About ten times the current
density of P1, so pcas sits
about 70 mV below the fold
node and P1 keeps V_SD near
0.15 V at ss_cold.} 3280 -640 0 0 0.25 0.25 {}
T {P1, 2 x W 64 L 16, fold input
2048 um2 holds the P1/P2 mismatch
near 0.3% of I_t, so the trim can
absorb a reference 20% off. W/L 4
in weak inversion keeps the fold
node at 0.47 V at ss_cold.
P3, 2 x W 4 L 0.5 cascode} 3620 -680 0 0 0.25 0.25 {}
T {P2/P4, the same as P1/P3
1:1 copy sources I_t
into the reference} 3920 -640 0 0 0.25 0.25 {}
T {P5/P6, 3 x W 64 L 16 and
3 x W 4 L 0.5, 1.5:1 copy
feeds the bias diode} 4220 -640 0 0 0.25 0.25 {}
N 160 130 160 100 {lab=IREF}
N 160 100 60 100 {lab=IREF}
N 60 100 60 200 {lab=IREF}
N 60 200 100 200 {lab=IREF}
N 480 40 520 40 {lab=VSS}
N 480 70 480 100 {lab=nbase}
N 480 100 480 130 {lab=nbase}
N 660 40 700 40 {lab=VSS}
N 660 70 660 100 {lab=nbase}
N 660 100 480 100 {lab=nbase}
N 900 40 940 40 {lab=VSS}
N 900 70 900 100 {lab=nt0}
N 900 100 900 130 {lab=nt0}
N 1060 40 1100 40 {lab=VSS}
N 1060 70 1060 100 {lab=nt0}
N 1060 100 900 100 {lab=nt0}
N 1240 -80 1260 -80 {lab=VDD}
N 1240 40 1280 40 {lab=VSS}
N 1240 -50 1240 -20 {lab=trimb0}
N 1240 -20 1240 10 {lab=trimb0}
N 1200 -80 1180 -80 {lab=TRIM0}
N 1180 -80 1180 -20 {lab=TRIM0}
N 1180 -20 1180 40 {lab=TRIM0}
N 1180 40 1200 40 {lab=TRIM0}
N 1400 40 1440 40 {lab=VSS}
N 1400 70 1400 100 {lab=nt1}
N 1400 100 1400 130 {lab=nt1}
N 1560 40 1600 40 {lab=VSS}
N 1560 70 1560 100 {lab=nt1}
N 1560 100 1400 100 {lab=nt1}
N 1740 -80 1760 -80 {lab=VDD}
N 1740 40 1780 40 {lab=VSS}
N 1740 -50 1740 -20 {lab=trimb1}
N 1740 -20 1740 10 {lab=trimb1}
N 1700 -80 1680 -80 {lab=TRIM1}
N 1680 -80 1680 -20 {lab=TRIM1}
N 1680 -20 1680 40 {lab=TRIM1}
N 1680 40 1700 40 {lab=TRIM1}
N 1900 40 1940 40 {lab=VSS}
N 1900 70 1900 100 {lab=nt2}
N 1900 100 1900 130 {lab=nt2}
N 2060 40 2100 40 {lab=VSS}
N 2060 70 2060 100 {lab=nt2}
N 2060 100 1900 100 {lab=nt2}
N 2240 -80 2260 -80 {lab=VDD}
N 2240 40 2280 40 {lab=VSS}
N 2240 -50 2240 -20 {lab=trimb2}
N 2240 -20 2240 10 {lab=trimb2}
N 2200 -80 2180 -80 {lab=TRIM2}
N 2180 -80 2180 -20 {lab=TRIM2}
N 2180 -20 2180 40 {lab=TRIM2}
N 2180 40 2200 40 {lab=TRIM2}
N 2400 40 2440 40 {lab=VSS}
N 2400 70 2400 100 {lab=nt3}
N 2400 100 2400 130 {lab=nt3}
N 2560 40 2600 40 {lab=VSS}
N 2560 70 2560 100 {lab=nt3}
N 2560 100 2400 100 {lab=nt3}
N 2740 -80 2760 -80 {lab=VDD}
N 2740 40 2780 40 {lab=VSS}
N 2740 -50 2740 -20 {lab=trimb3}
N 2740 -20 2740 10 {lab=trimb3}
N 2700 -80 2680 -80 {lab=TRIM3}
N 2680 -80 2680 -20 {lab=TRIM3}
N 2680 -20 2680 40 {lab=TRIM3}
N 2680 40 2700 40 {lab=TRIM3}
N 2900 40 2940 40 {lab=VSS}
N 2900 70 2900 100 {lab=nt4}
N 2900 100 2900 130 {lab=nt4}
N 3060 40 3100 40 {lab=VSS}
N 3060 70 3060 100 {lab=nt4}
N 3060 100 2900 100 {lab=nt4}
N 3240 -80 3260 -80 {lab=VDD}
N 3240 40 3280 40 {lab=VSS}
N 3240 -50 3240 -20 {lab=trimb4}
N 3240 -20 3240 10 {lab=trimb4}
N 3200 -80 3180 -80 {lab=TRIM4}
N 3180 -80 3180 -20 {lab=TRIM4}
N 3180 -20 3180 40 {lab=TRIM4}
N 3180 40 3200 40 {lab=TRIM4}
N 3400 -320 3440 -320 {lab=VDD}
N 3400 -290 3400 -260 {lab=pcas}
N 3400 -260 3340 -260 {lab=pcas}
N 3340 -260 3340 -320 {lab=pcas}
N 3340 -320 3360 -320 {lab=pcas}
N 3700 -420 3740 -420 {lab=VDD}
N 3700 -300 3740 -300 {lab=VDD}
N 3700 -390 3700 -360 {lab=p1}
N 3700 -360 3700 -330 {lab=p1}
N 4000 -420 4040 -420 {lab=VDD}
N 4000 -300 4040 -300 {lab=VDD}
N 4000 -390 4000 -360 {lab=p2}
N 4000 -360 4000 -330 {lab=p2}
N 4300 -420 4340 -420 {lab=VDD}
N 4300 -300 4340 -300 {lab=VDD}
N 4300 -390 4300 -360 {lab=p5}
N 4300 -360 4300 -330 {lab=p5}
C {devices/ipin.sym} -200 -560 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -200 -520 0 0 {name=p2 lab=TRIM0}
C {devices/ipin.sym} -200 -480 0 0 {name=p3 lab=TRIM1}
C {devices/ipin.sym} -200 -440 0 0 {name=p4 lab=TRIM2}
C {devices/ipin.sym} -200 -400 0 0 {name=p5 lab=TRIM3}
C {devices/ipin.sym} -200 -360 0 0 {name=p6 lab=TRIM4}
C {devices/opin.sym} -160 -300 0 0 {name=p7 lab=IT}
C {devices/opin.sym} -160 -260 0 0 {name=p8 lab=IB}
C {devices/iopin.sym} -200 -200 0 1 {name=p9 lab=VDD}
C {devices/iopin.sym} -200 -160 0 1 {name=p10 lab=VSS}
C {trim_unit.sym} 160 200 0 0 {name=XMI units=66}
C {devices/lab_pin.sym} 60 100 0 0 {name=l1 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 160 270 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 220 200 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {trim_unit.sym} 480 200 0 0 {name=XMN units=54}
C {devices/lab_pin.sym} 420 200 0 0 {name=l4 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 480 270 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 540 200 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 460 40 0 0 {name=SN L=0.15 W=0.42 nf=1 mult=54 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 10 0 1 {name=l7 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 440 40 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 40 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 480 100 0 0 {name=l10 sig_type=std_logic lab=nbase}
C {sky130_fd_pr/nfet_01v8.sym} 640 40 0 0 {name=SND L=0.15 W=0.42 nf=1 mult=54 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 10 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 620 40 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 700 40 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {trim_unit.sym} 900 200 0 0 {name=XMT0 units=1}
C {devices/lab_pin.sym} 840 200 0 0 {name=l14 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 900 270 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 960 200 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 880 40 0 0 {name=ST0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 10 0 1 {name=l17 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 860 40 0 0 {name=l18 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 940 40 0 1 {name=l19 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 900 100 0 0 {name=l20 sig_type=std_logic lab=nt0}
C {sky130_fd_pr/nfet_01v8.sym} 1040 40 0 0 {name=SD0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 10 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l22 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 1100 40 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 40 0 0 {name=NI0 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 70 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1280 40 0 1 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1220 -80 0 0 {name=PI0 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -110 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1260 -80 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1240 -20 0 0 {name=l28 sig_type=std_logic lab=trimb0}
C {devices/lab_pin.sym} 1180 -20 0 0 {name=l29 sig_type=std_logic lab=TRIM0}
C {trim_unit.sym} 1400 200 0 0 {name=XMT1 units=2}
C {devices/lab_pin.sym} 1340 200 0 0 {name=l30 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1400 270 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1460 200 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1380 40 0 0 {name=ST1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1400 10 0 1 {name=l33 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l34 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1440 40 0 1 {name=l35 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1400 100 0 0 {name=l36 sig_type=std_logic lab=nt1}
C {sky130_fd_pr/nfet_01v8.sym} 1540 40 0 0 {name=SD1 L=0.15 W=0.42 nf=1 mult=2 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1560 10 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1520 40 0 0 {name=l38 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 1600 40 0 1 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1720 40 0 0 {name=NI1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 70 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1780 40 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -80 0 0 {name=PI1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1740 -110 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 -80 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 1740 -20 0 0 {name=l44 sig_type=std_logic lab=trimb1}
C {devices/lab_pin.sym} 1680 -20 0 0 {name=l45 sig_type=std_logic lab=TRIM1}
C {trim_unit.sym} 1900 200 0 0 {name=XMT2 units=4}
C {devices/lab_pin.sym} 1840 200 0 0 {name=l46 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1900 270 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1960 200 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1880 40 0 0 {name=ST2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1900 10 0 1 {name=l49 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 1860 40 0 0 {name=l50 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1940 40 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 1900 100 0 0 {name=l52 sig_type=std_logic lab=nt2}
C {sky130_fd_pr/nfet_01v8.sym} 2040 40 0 0 {name=SD2 L=0.15 W=0.42 nf=1 mult=4 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2060 10 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l54 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 2100 40 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2220 40 0 0 {name=NI2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 70 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2280 40 0 1 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2220 -80 0 0 {name=PI2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2240 -110 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2260 -80 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2240 -20 0 0 {name=l60 sig_type=std_logic lab=trimb2}
C {devices/lab_pin.sym} 2180 -20 0 0 {name=l61 sig_type=std_logic lab=TRIM2}
C {trim_unit.sym} 2400 200 0 0 {name=XMT3 units=8}
C {devices/lab_pin.sym} 2340 200 0 0 {name=l62 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2400 270 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2460 200 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2380 40 0 0 {name=ST3 L=0.15 W=0.42 nf=1 mult=8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2400 10 0 1 {name=l65 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2360 40 0 0 {name=l66 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2440 40 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2400 100 0 0 {name=l68 sig_type=std_logic lab=nt3}
C {sky130_fd_pr/nfet_01v8.sym} 2540 40 0 0 {name=SD3 L=0.15 W=0.42 nf=1 mult=8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2560 10 0 1 {name=l69 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 40 0 0 {name=l70 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 2600 40 0 1 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 40 0 0 {name=NI3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 70 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2780 40 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2720 -80 0 0 {name=PI3 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2740 -110 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2760 -80 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 2740 -20 0 0 {name=l76 sig_type=std_logic lab=trimb3}
C {devices/lab_pin.sym} 2680 -20 0 0 {name=l77 sig_type=std_logic lab=TRIM3}
C {trim_unit.sym} 2900 200 0 0 {name=XMT4 units=16}
C {devices/lab_pin.sym} 2840 200 0 0 {name=l78 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2960 200 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 40 0 0 {name=ST4 L=0.15 W=0.42 nf=1 mult=16 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2900 10 0 1 {name=l81 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 2860 40 0 0 {name=l82 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 2940 40 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 2900 100 0 0 {name=l84 sig_type=std_logic lab=nt4}
C {sky130_fd_pr/nfet_01v8.sym} 3040 40 0 0 {name=SD4 L=0.15 W=0.42 nf=1 mult=16 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 10 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3020 40 0 0 {name=l86 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 3100 40 0 1 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3220 40 0 0 {name=NI4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 70 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3280 40 0 1 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3220 -80 0 0 {name=PI4 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3240 -110 0 0 {name=l90 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3260 -80 0 1 {name=l91 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3240 -20 0 0 {name=l92 sig_type=std_logic lab=trimb4}
C {devices/lab_pin.sym} 3180 -20 0 0 {name=l93 sig_type=std_logic lab=TRIM4}
C {trim_unit.sym} 3400 200 0 0 {name=XMK units=16}
C {devices/lab_pin.sym} 3400 130 0 1 {name=l94 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 3340 200 0 0 {name=l95 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 3400 270 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 3460 200 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3380 -320 0 0 {name=PK L=5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3400 -350 0 0 {name=l98 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3440 -320 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3400 -260 0 1 {name=l100 sig_type=std_logic lab=pcas}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -420 0 0 {name=P1 L=16 W=64 nf=1 mult=2 ad=18.56 pd=128.58 as=18.56 ps=128.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -450 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3660 -420 0 0 {name=l102 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 3740 -420 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 3700 -360 0 0 {name=l104 sig_type=std_logic lab=p1}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -300 0 0 {name=P3 L=0.5 W=4 nf=1 mult=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3660 -300 0 0 {name=l105 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 3740 -300 0 1 {name=l106 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3700 -270 0 1 {name=l107 sig_type=std_logic lab=fold}
C {sky130_fd_pr/pfet_01v8.sym} 3980 -420 0 0 {name=P2 L=16 W=64 nf=1 mult=2 ad=18.56 pd=128.58 as=18.56 ps=128.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4000 -450 0 0 {name=l108 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 3960 -420 0 0 {name=l109 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 4040 -420 0 1 {name=l110 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 4000 -360 0 0 {name=l111 sig_type=std_logic lab=p2}
C {sky130_fd_pr/pfet_01v8.sym} 3980 -300 0 0 {name=P4 L=0.5 W=4 nf=1 mult=2 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3960 -300 0 0 {name=l112 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 4040 -300 0 1 {name=l113 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4000 -270 0 1 {name=l114 sig_type=std_logic lab=IT}
C {sky130_fd_pr/pfet_01v8.sym} 4280 -420 0 0 {name=P5 L=16 W=64 nf=1 mult=3 ad=18.56 pd=128.58 as=18.56 ps=128.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4300 -450 0 0 {name=l115 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4260 -420 0 0 {name=l116 sig_type=std_logic lab=fold}
C {devices/lab_pin.sym} 4340 -420 0 1 {name=l117 sig_type=std_logic lab=VDD}
C {devices/lab_wire.sym} 4300 -360 0 0 {name=l118 sig_type=std_logic lab=p5}
C {sky130_fd_pr/pfet_01v8.sym} 4280 -300 0 0 {name=P6 L=0.5 W=4 nf=1 mult=3 ad=1.16 pd=8.58 as=1.16 ps=8.58 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4260 -300 0 0 {name=l119 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 4340 -300 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 4300 -270 0 1 {name=l121 sig_type=std_logic lab=IB}
