v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Switch driver} 140 -600 0 0 0.5 0.5 {}
T {N1/P1 and N2/P2 are minimum inverters
that make both phases.} 140 -480 0 0 0.25 0.25 {}
T {N3/P3 and N4/P4, last stages
Skewed with a strong PMOS (W 2) and a weak
long NMOS (L 0.5), so each output rises fast
and falls slowly. The complementary gates
cross high and one switch of a pair always
conducts.} 1280 -120 0 0 0.25 0.25 {}
N 320 -290 320 -250 {lab=a}
N 320 -250 320 -210 {lab=a}
N 280 -320 260 -320 {lab=IN}
N 260 -320 260 -250 {lab=IN}
N 260 -250 260 -180 {lab=IN}
N 260 -180 280 -180 {lab=IN}
N 320 -350 320 -380 {lab=VDD}
N 320 -150 320 -120 {lab=VSS}
N 320 -320 380 -320 {lab=VDD}
N 320 -180 380 -180 {lab=VSS}
N 580 110 580 150 {lab=b}
N 580 150 580 190 {lab=b}
N 540 80 520 80 {lab=a}
N 520 80 520 150 {lab=a}
N 520 150 520 220 {lab=a}
N 520 220 540 220 {lab=a}
N 580 50 580 20 {lab=VDD}
N 580 250 580 280 {lab=VSS}
N 580 80 640 80 {lab=VDD}
N 580 220 640 220 {lab=VSS}
N 140 -250 260 -250 {lab=IN}
N 780 -290 780 -250 {lab=D}
N 780 -250 780 -210 {lab=D}
N 740 -320 720 -320 {lab=a}
N 720 -320 720 -250 {lab=a}
N 720 -250 720 -180 {lab=a}
N 720 -180 740 -180 {lab=a}
N 780 -350 780 -380 {lab=VDD}
N 780 -150 780 -120 {lab=VSS}
N 780 -320 840 -320 {lab=VDD}
N 780 -180 840 -180 {lab=VSS}
N 980 110 980 150 {lab=DB}
N 980 150 980 190 {lab=DB}
N 940 80 920 80 {lab=b}
N 920 80 920 150 {lab=b}
N 920 150 920 220 {lab=b}
N 920 220 940 220 {lab=b}
N 980 50 980 20 {lab=VDD}
N 980 250 980 280 {lab=VSS}
N 980 80 1040 80 {lab=VDD}
N 980 220 1040 220 {lab=VSS}
N 320 -250 400 -250 {lab=a}
N 400 -250 460 -250 {lab=a}
N 460 -250 720 -250 {lab=a}
N 460 -250 460 150 {lab=a}
N 460 150 520 150 {lab=a}
N 580 150 660 150 {lab=b}
N 660 150 920 150 {lab=b}
N 780 -250 1200 -250 {lab=D}
N 980 150 1200 150 {lab=DB}
C {sky130_fd_pr/nfet_01v8.sym} 300 -180 0 0 {name=N1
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -320 0 0 {name=P1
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
C {devices/lab_pin.sym} 320 -380 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -120 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -320 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 380 -180 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 220 0 0 {name=N2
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
C {sky130_fd_pr/pfet_01v8.sym} 560 80 0 0 {name=P2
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
C {devices/lab_pin.sym} 580 20 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 580 280 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 640 80 0 1 {name=l7 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 220 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/ipin.sym} 140 -250 0 0 {name=p1 lab=IN}
C {sky130_fd_pr/nfet_01v8.sym} 760 -180 0 0 {name=N3
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 760 -320 0 0 {name=P3
L=0.15
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 780 -380 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 780 -120 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 -320 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 -180 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=N4
L=0.5
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 960 80 0 0 {name=P4
L=0.15
W=2.0
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 980 20 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 280 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1040 80 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1040 220 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_wire.sym} 400 -250 0 0 {name=l17 sig_type=std_logic lab=a}
C {devices/lab_wire.sym} 660 150 0 0 {name=l18 sig_type=std_logic lab=b}
C {devices/opin.sym} 1200 -250 0 0 {name=p2 lab=D}
C {devices/opin.sym} 1200 150 0 0 {name=p3 lab=DB}
C {devices/iopin.sym} 140 350 2 0 {name=p4 lab=VDD}
C {devices/iopin.sym} 140 400 2 0 {name=p5 lab=VSS}
