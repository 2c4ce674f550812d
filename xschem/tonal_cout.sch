v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_cout.sch  50 pF output capacitor} -120 -200 0 0 0.4 0.4 {}
T {six equal 8.3 pF plates, 74.5 um squares, each under the 5,625 um2 of MIM.g} -120 120 0 0 0.25 0.25 {}
N -100 -60 500 -60 {lab=vout}
N -100 60 500 60 {lab=vss}
N 0 -60 0 -30 {lab=vout}
N 0 30 0 60 {lab=vss}
N 100 -60 100 -30 {lab=vout}
N 100 30 100 60 {lab=vss}
N 200 -60 200 -30 {lab=vout}
N 200 30 200 60 {lab=vss}
N 300 -60 300 -30 {lab=vout}
N 300 30 300 60 {lab=vss}
N 400 -60 400 -30 {lab=vout}
N 400 30 400 60 {lab=vss}
N 500 -60 500 -30 {lab=vout}
N 500 30 500 60 {lab=vss}
C {iopin.sym} -100 -60 0 1 {name=p1 lab=vout}
C {iopin.sym} -100 60 0 1 {name=p2 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 100 0 0 0 {name=C2 model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C3 model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=C4 model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C5 model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 500 0 0 0 {name=C6 model=cap_cmim w=74.5e-6 l=74.5e-6 m=1 spiceprefix=X}
