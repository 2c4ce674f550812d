v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=ib dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=gate dir=inout}
T {vdd} 5 -38 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {ib} -55 -6 0 0 0.15 0.15 {}
T {gate} 55 -6 0 1 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} 20 65 0 0 0.2 0.2 {}
