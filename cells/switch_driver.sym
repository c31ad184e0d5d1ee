v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 70 -50 70 50 {}
L 4 70 50 -70 50 {}
L 4 -70 50 -70 -50 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=IN dir=in}
L 4 -70 0 -90 0 {}
T {IN} -65 -6 0 0 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=D dir=out}
L 4 70 -20 90 -20 {}
T {D} 65 -26 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=DB dir=out}
L 4 70 20 90 20 {}
T {DB} 65 14 0 1 0.2 0.2 {}
B 5 47.5 -72.5 52.5 -67.5 {name=VDD dir=inout}
L 4 50 -50 50 -70 {}
T {VDD} 37 -46 0 0 0.2 0.2 {}
B 5 47.5 67.5 52.5 72.5 {name=VSS dir=inout}
L 4 50 50 50 70 {}
T {VSS} 37 34 0 0 0.2 0.2 {}
T {@name} -70 -72 0 0 0.25 0.25 {}
T {@symname} -70 56 0 0 0.25 0.25 {}
