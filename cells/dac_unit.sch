v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC unit cell} 140 -760 0 0 0.5 0.5 {}
T {Unit source M2
Three W 0.42 L 18.3 segments on one gate,
because the models stop at L 20.2 um.
W/L about 1/130 gives V_ov near 0.18 V
at 31.4 nA and about 0.9% matching.} 600 -250 0 0 0.25 0.25 {}
T {Cascode M4
One W 0.42 L 18.3 segment
Gain above 100, moderate inversion
VCAS holds V_DS2 at 0.29 to 0.38 V} 600 -370 0 0 0.25 0.25 {}
T {Switch pair, minimum size
At most 20 mV drop at 31 nA and the
least charge into OUT. MO runs as a
further cascode near the top of the
compliance range.} 840 -560 0 0 0.25 0.25 {}
N 420 -30 420 -50 {lab=n1}
N 420 -50 420 -70 {lab=n1}
N 420 -130 420 -150 {lab=n2}
N 420 -150 420 -170 {lab=n2}
N 380 0 340 0 {lab=GLINE}
N 340 0 340 -100 {lab=GLINE}
N 340 -100 340 -200 {lab=GLINE}
N 340 -200 380 -200 {lab=GLINE}
N 380 -100 340 -100 {lab=GLINE}
N 140 -200 340 -200 {lab=GLINE}
N 420 -230 420 -260 {lab=src}
N 420 -260 420 -290 {lab=src}
N 140 -320 380 -320 {lab=VCAS}
N 420 -350 420 -380 {lab=tail}
N 420 -380 420 -400 {lab=tail}
N 260 -450 260 -400 {lab=tail}
N 260 -400 420 -400 {lab=tail}
N 420 -400 580 -400 {lab=tail}
N 580 -400 580 -450 {lab=tail}
N 140 -480 220 -480 {lab=D}
N 620 -480 740 -480 {lab=DB}
N 260 -510 260 -620 {lab=OUT}
N 580 -510 580 -620 {lab=DUMP}
N 420 30 420 80 {lab=VSS}
N 420 80 140 80 {lab=VSS}
N 420 0 480 0 {lab=VSS}
N 420 -100 480 -100 {lab=VSS}
N 420 -200 480 -200 {lab=VSS}
N 420 -320 480 -320 {lab=VSS}
N 260 -480 320 -480 {lab=VSS}
N 580 -480 520 -480 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2A
L=18.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M2B
L=18.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M2C
L=18.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {devices/lab_wire.sym} 420 -50 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 420 -150 0 0 {name=l2 sig_type=std_logic lab=n2}
C {devices/ipin.sym} 140 -200 0 0 {name=p1 lab=GLINE}
C {sky130_fd_pr/nfet_01v8.sym} 400 -320 0 0 {name=M4
L=18.3
W=0.42
nf=1
mult=1
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {devices/lab_wire.sym} 420 -260 0 0 {name=l3 sig_type=std_logic lab=src}
C {devices/ipin.sym} 140 -320 0 0 {name=p2 lab=VCAS}
C {sky130_fd_pr/nfet_01v8.sym} 240 -480 0 0 {name=MO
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
C {sky130_fd_pr/nfet_01v8.sym} 600 -480 0 1 {name=MD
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
C {devices/lab_wire.sym} 420 -380 0 0 {name=l4 sig_type=std_logic lab=tail}
C {devices/ipin.sym} 140 -480 0 0 {name=p3 lab=D}
C {devices/ipin.sym} 740 -480 2 0 {name=p4 lab=DB}
C {devices/opin.sym} 260 -620 3 0 {name=p5 lab=OUT}
C {devices/opin.sym} 580 -620 3 0 {name=p6 lab=DUMP}
C {devices/iopin.sym} 140 80 2 0 {name=p7 lab=VSS}
C {devices/lab_pin.sym} 480 0 0 1 {name=l5 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -100 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -200 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 480 -320 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l9 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -480 0 0 {name=l10 sig_type=std_logic lab=VSS}
