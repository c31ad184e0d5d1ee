v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -90 80 -90 {}
L 4 80 -90 80 90 {}
L 4 80 90 -80 90 {}
L 4 -80 90 -80 -90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=IREF dir=in}
L 4 -80 -60 -100 -60 {}
T {IREF} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=TRIM0 dir=in}
L 4 -80 -20 -100 -20 {}
T {TRIM0} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=TRIM1 dir=in}
L 4 -80 0 -100 0 {}
T {TRIM1} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=TRIM2 dir=in}
L 4 -80 20 -100 20 {}
T {TRIM2} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM3 dir=in}
L 4 -80 40 -100 40 {}
T {TRIM3} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM4 dir=in}
L 4 -80 60 -100 60 {}
T {TRIM4} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=IT dir=out}
L 4 80 -20 100 -20 {}
T {IT} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=IB dir=out}
L 4 80 20 100 20 {}
T {IB} 75 14 0 1 0.2 0.2 {}
B 5 57.5 -112.5 62.5 -107.5 {name=VDD dir=inout}
L 4 60 -90 60 -110 {}
T {VDD} 47 -86 0 0 0.2 0.2 {}
B 5 57.5 107.5 62.5 112.5 {name=VSS dir=inout}
L 4 60 90 60 110 {}
T {VSS} 47 74 0 0 0.2 0.2 {}
T {@name} -80 -112 0 0 0.25 0.25 {}
T {@symname} -80 96 0 0 0.25 0.25 {}
