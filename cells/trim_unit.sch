v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trim unit} -120 -420 0 0 0.5 0.5 {}
T {21 segments of W 0.42 L 18.3 in series on one gate
(W/L 1/915), because the models stop at L 20.2 um.
The unit runs near 0.35 V overdrive at 15 nA, which
matches to about 0.2% and keeps the carry from trim
code 15 to 16 (31 units toggled) inside the 1.5% step.
A branch of N units is this stack with units=N,
passed to the kit devices' mult. The models divide
each device's threshold mismatch by sqrt(mult), so
a branch matches as N averaged units.} 160 -300 0 0 0.25 0.25 {}
N -20 -70 -120 -70 {lab=gate}
N 20 -70 120 -70 {lab=body}
C {sky130_fd_pr/nfet_01v8.sym} 0 -70 0 0 {name=M[20:0]
L=18.3
W=0.42
nf=1
mult="'units'"
ad=0.1218
pd=1.42
as=0.1218
ps=1.42
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 sig_type=std_logic lab=drain,n[20:1]}
C {devices/lab_pin.sym} 20 -40 0 1 {name=l2 sig_type=std_logic lab=n[20:1],source}
C {devices/iopin.sym} -120 -180 0 1 {name=p1 lab=drain}
C {devices/ipin.sym} -120 -70 0 0 {name=p2 lab=gate}
C {devices/iopin.sym} -120 40 0 1 {name=p3 lab=source}
C {devices/iopin.sym} 120 -70 0 1 {name=p4 lab=body}
