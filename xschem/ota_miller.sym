v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -60 0 -30 {}
L 4 0 30 0 60 {}
L 4 -80 30 -60 30 {}
L 4 -80 -30 -60 -30 {}
L 4 60 0 80 0 {}
L 4 -20 40 -20 60 {}
L 4 -20 -60 -20 -40 {}
L 4 -52 -30 -44 -30 {}
L 4 -52 30 -44 30 {}
L 4 -48 26 -48 34 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=inp dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inn dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
B 5 -22.5 57.5 -17.5 62.5 {name=ibias dir=inout}
B 5 -22.5 -62.5 -17.5 -57.5 {name=cz dir=in}
T {@symname} -40 -6 0 0 0.2 0.2 {}
T {@name} 10 -60 0 0 0.2 0.2 {}
T {vdd} 4 -56 0 0 0.15 0.15 {}
T {vss} 4 46 0 0 0.15 0.15 {}
T {ibias} -54 46 0 0 0.15 0.15 {}
T {cz} -38 -56 0 0 0.15 0.15 {}
