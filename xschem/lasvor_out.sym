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
L 4 -60 50 60 50 {}
L 4 -60 -10 -60 50 {}
L 4 60 -10 60 50 {}
B 5 -82.5 10 -77.5 15 {name=vref dir=inout}
L 4 -80 12 -60 12 {}
T {vref} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 30 -77.5 35 {name=vss dir=inout}
L 4 -80 32 -60 32 {}
T {vss} -55 26 0 0 0.2 0.2 {}
T {@symname} -55 -30 0 0 0.25 0.25 {}
T {@name} -55 55 0 0 0.2 0.2 {}
