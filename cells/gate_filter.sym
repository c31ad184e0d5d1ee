v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 70 -40 70 40 {}
L 4 70 40 -70 40 {}
L 4 -70 40 -70 -40 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=GREF dir=in}
L 4 -70 0 -90 0 {}
T {GREF} -65 -6 0 0 0.2 0.2 {}
B 5 87.5 -2.5 92.5 2.5 {name=GLINE dir=out}
L 4 70 0 90 0 {}
T {GLINE} 65 -6 0 1 0.2 0.2 {}
B 5 47.5 57.5 52.5 62.5 {name=VSS dir=inout}
L 4 50 40 50 60 {}
T {VSS} 37 24 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=FAST dir=in}
L 4 -70 20 -90 20 {}
T {FAST} -65 14 0 0 0.2 0.2 {}
B 5 -52.5 -62.5 -47.5 -57.5 {name=VDD dir=inout}
L 4 -50 -40 -50 -60 {}
T {VDD} -63 -36 0 0 0.2 0.2 {}
T {@name} -70 -62 0 0 0.25 0.25 {}
T {@symname} -70 46 0 0 0.25 0.25 {}
