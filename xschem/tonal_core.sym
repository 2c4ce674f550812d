v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 110 80 110 {}
L 4 -80 -80 -80 110 {}
L 4 80 -80 80 110 {}
L 4 0 -100 0 -80 {}
L 4 0 110 0 130 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -10 -80 -10 {}
L 4 -100 20 -80 20 {}
L 4 -100 50 -80 50 {}
L 4 -100 80 -80 80 {}
L 4 80 0 100 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 127.5 2.5 132.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=ib dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=range_hi dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=vref dir=in}
B 5 -102.5 47.5 -97.5 52.5 {name=vfb dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=vout dir=inout}
B 5 -102.5 77.5 -97.5 82.5 {name=burst dir=in}
T {vdd} 5 -78 0 0 0.15 0.15 {}
T {vss} 5 95 0 0 0.15 0.15 {}
T {ib} -75 -46 0 0 0.15 0.15 {}
T {range_hi} -75 -16 0 0 0.15 0.15 {}
T {vref} -75 14 0 0 0.15 0.15 {}
T {vfb} -75 44 0 0 0.15 0.15 {}
T {vout} 75 -6 0 1 0.15 0.15 {}
T {burst} -75 74 0 0 0.15 0.15 {}
T {@symname} -40 -110 0 0 0.2 0.2 {}
T {@name} 20 115 0 0 0.2 0.2 {}
