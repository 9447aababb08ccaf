v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 130 60 130 {}
L 4 -60 -10 -60 130 {}
L 4 60 -10 60 130 {}
B 5 -82.5 10 -77.5 15 {name=vss dir=inout}
L 4 -80 12 -60 12 {}
T {vss} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 30 -77.5 35 {name=vref dir=inout}
L 4 -80 32 -60 32 {}
T {vref} -55 26 0 0 0.2 0.2 {}
B 5 -82.5 50 -77.5 55 {name=a dir=inout}
L 4 -80 52 -60 52 {}
T {a} -55 46 0 0 0.2 0.2 {}
B 5 -82.5 70 -77.5 75 {name=g dir=inout}
L 4 -80 72 -60 72 {}
T {g} -55 66 0 0 0.2 0.2 {}
B 5 -82.5 90 -77.5 95 {name=d3 dir=inout}
L 4 -80 92 -60 92 {}
T {d3} -55 86 0 0 0.2 0.2 {}
B 5 -82.5 110 -77.5 115 {name=b3 dir=inout}
L 4 -80 112 -60 112 {}
T {b3} -55 106 0 0 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 135 0 0 0.2 0.2 {}
