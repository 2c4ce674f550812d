v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 90 80 90 {}
L 4 -80 -60 -80 90 {}
L 4 80 -60 80 90 {}
L 4 0 -80 0 -60 {}
L 4 0 90 0 110 {}
L 4 -100 -30 -80 -30 {}
L 4 -100 0 -80 0 {}
L 4 -100 30 -80 30 {}
L 4 80 0 100 0 {}
L 4 80 30 100 30 {}
L 4 -100 60 -80 60 {}
L 4 80 60 100 60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 107.5 2.5 112.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=ib dir=inout}
B 5 -102.5 -2.5 -97.5 2.5 {name=range_hi dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=tail dir=inout}
B 5 -102.5 27.5 -97.5 32.5 {name=bal dir=inout}
B 5 97.5 27.5 102.5 32.5 {name=gate dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=burst dir=in}
B 5 97.5 57.5 102.5 62.5 {name=pbias dir=in}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 75 0 0 0.15 0.15 {}
T {ib} -75 -36 0 0 0.15 0.15 {}
T {range_hi} -75 -6 0 0 0.15 0.15 {}
T {bal} -75 24 0 0 0.15 0.15 {}
T {tail} 75 -6 0 1 0.15 0.15 {}
T {gate} 75 24 0 1 0.15 0.15 {}
T {burst} -75 54 0 0 0.15 0.15 {}
T {pbias} 75 54 0 1 0.15 0.15 {}
T {@symname} -40 -90 0 0 0.2 0.2 {}
T {@name} 20 95 0 0 0.2 0.2 {}
