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
L 4 -60 170 60 170 {}
L 4 -60 -10 -60 170 {}
L 4 60 -10 60 170 {}
B 5 -82.5 10 -77.5 15 {name=vdd dir=inout}
L 4 -80 12 -60 12 {}
T {vdd} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 30 -77.5 35 {name=vss dir=inout}
L 4 -80 32 -60 32 {}
T {vss} -55 26 0 0 0.2 0.2 {}
B 5 -82.5 50 -77.5 55 {name=pg dir=inout}
L 4 -80 52 -60 52 {}
T {pg} -55 46 0 0 0.2 0.2 {}
B 5 -82.5 70 -77.5 75 {name=mn5d dir=inout}
L 4 -80 72 -60 72 {}
T {mn5d} -55 66 0 0 0.2 0.2 {}
B 5 -82.5 90 -77.5 95 {name=a dir=inout}
L 4 -80 92 -60 92 {}
T {a} -55 86 0 0 0.2 0.2 {}
B 5 -82.5 110 -77.5 115 {name=g dir=inout}
L 4 -80 112 -60 112 {}
T {g} -55 106 0 0 0.2 0.2 {}
B 5 -82.5 130 -77.5 135 {name=d3f dir=inout}
L 4 -80 132 -60 132 {}
T {d3f} -55 126 0 0 0.2 0.2 {}
B 5 -82.5 150 -77.5 155 {name=d3i dir=inout}
L 4 -80 152 -60 152 {}
T {d3i} -55 146 0 0 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 175 0 0 0.2 0.2 {}
