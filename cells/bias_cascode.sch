v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cascode bias} 120 -560 0 0 0.5 0.5 {}
T {Bias diode M5
Three W 3.30 L 18.3 segments
W/L is 1/4.07 of the 32-cell
reference, just below a quarter.
It is fed 1.5 times the reference
current. W 3.30 rather than 3.04
shares the stack, so that M2 and M4
both keep V_DS - V_DSAT at 50 mV
or more at every corner.} 460 -300 0 0 0.25 0.25 {}
T {30 x 30 um MIM, about 1.8 pF
Holds VCAS against switch kicks} 920 -270 0 0 0.25 0.25 {}
N 320 -270 320 -250 {lab=n1}
N 320 -250 320 -230 {lab=n1}
N 320 -170 320 -150 {lab=n2}
N 320 -150 320 -130 {lab=n2}
N 280 -100 240 -100 {lab=VCAS}
N 240 -100 240 -200 {lab=VCAS}
N 240 -200 240 -300 {lab=VCAS}
N 240 -300 240 -380 {lab=VCAS}
N 240 -380 320 -380 {lab=VCAS}
N 280 -200 240 -200 {lab=VCAS}
N 280 -300 240 -300 {lab=VCAS}
N 320 -330 320 -380 {lab=VCAS}
N 320 -380 820 -380 {lab=VCAS}
N 820 -380 940 -380 {lab=VCAS}
N 820 -380 820 -270 {lab=VCAS}
N 120 0 320 0 {lab=VSS}
N 320 0 820 0 {lab=VSS}
N 320 -70 320 0 {lab=VSS}
N 820 -210 820 0 {lab=VSS}
N 320 -300 380 -300 {lab=VSS}
N 320 -200 380 -200 {lab=VSS}
N 320 -100 380 -100 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=M5A
L=18.3
W=3.30
nf=1
mult=1
ad=0.957
pd=7.18
as=0.957
ps=7.18
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M5B
L=18.3
W=3.30
nf=1
mult=1
ad=0.957
pd=7.18
as=0.957
ps=7.18
model=nfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M5C
L=18.3
W=3.30
nf=1
mult=1
ad=0.957
pd=7.18
as=0.957
ps=7.18
model=nfet_01v8
spiceprefix=X}
C {devices/lab_wire.sym} 320 -250 0 0 {name=l1 sig_type=std_logic lab=n1}
C {devices/lab_wire.sym} 320 -150 0 0 {name=l2 sig_type=std_logic lab=n2}
C {devices/iopin.sym} 940 -380 0 0 {name=p1 lab=VCAS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -240 0 0 {name=C1
W=30
L=30
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {devices/iopin.sym} 120 0 2 0 {name=p2 lab=VSS}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -200 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 380 -100 0 1 {name=l5 sig_type=std_logic lab=VSS}
