v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname units=@units"
template="name=x1 units=1"
}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=drain dir=inout}
L 4 0 -50 0 -70 {}
T {d} 4 -46 0 0 0.2 0.2 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=gate dir=in}
L 4 -40 0 -60 0 {}
T {g} -36 -6 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=source dir=inout}
L 4 0 50 0 70 {}
T {s} 4 34 0 0 0.2 0.2 {}
B 5 57.5 -2.5 62.5 2.5 {name=body dir=inout}
L 4 40 0 60 0 {}
T {b} 28 -6 0 0 0.2 0.2 {}
L 4 -10 -30 -10 30 {}
L 4 -20 -30 -20 30 {}
L 4 -10 -30 10 -30 {}
L 4 -10 30 10 30 {}
T {x21} -8 -8 0 0 0.2 0.2 {}
T {@name} 44 -66 0 0 0.2 0.2 {}
T {units=@units} 44 30 0 0 0.2 0.2 {}
