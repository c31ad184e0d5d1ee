v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
B 5 97.5 -22.5 102.5 -17.5 {name=OUT dir=out}
L 4 80 -20 100 -20 {}
T {OUT} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=DUMP dir=out}
L 4 80 20 100 20 {}
T {DUMP} 75 14 0 1 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=D dir=in}
L 4 -80 -60 -100 -60 {}
T {D} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=DB dir=in}
L 4 -80 -20 -100 -20 {}
T {DB} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=GLINE dir=in}
L 4 -80 20 -100 20 {}
T {GLINE} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=VCAS dir=in}
L 4 -80 60 -100 60 {}
T {VCAS} -75 54 0 0 0.2 0.2 {}
B 5 57.5 97.5 62.5 102.5 {name=VSS dir=inout}
L 4 60 80 60 100 {}
T {VSS} 47 64 0 0 0.2 0.2 {}
T {@name} -80 -102 0 0 0.25 0.25 {}
T {@symname} -80 86 0 0 0.25 0.25 {}
