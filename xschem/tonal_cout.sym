v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vout dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vout} 5 -38 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {@symname} -40 -70 0 0 0.2 0.2 {}
T {@name} 20 45 0 0 0.2 0.2 {}
