v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -50 60 50 {}
L 4 -80 -20 -40 -20 {}
L 4 -80 20 -40 20 {}
L 4 -40 -20 -40 -6 {}
L 4 -40 20 -40 6 {}
L 4 -50 -6 -30 -6 {}
L 4 -50 6 -30 6 {}
L 4 40 -20 80 -20 {}
L 4 40 20 80 20 {}
L 4 40 -20 40 -6 {}
L 4 40 20 40 6 {}
L 4 30 -6 50 -6 {}
L 4 30 6 50 6 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a1 dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=b1 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=a2 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=b2 dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 50 0 70 {}
T {@symname} -30 -44 0 0 0.2 0.2 {}
T {@name} 6 54 0 0 0.2 0.2 {}
T {vss} 4 56 0 0 0.15 0.15 {}
T {a1} -76 -36 0 0 0.15 0.15 {}
T {b1} -76 24 0 0 0.15 0.15 {}
T {a2} 62 -36 0 0 0.15 0.15 {}
T {b2} 62 24 0 0 0.15 0.15 {}
