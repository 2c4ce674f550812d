v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_miller.sch  Miller capacitor and nulling resistor} -200 -300 0 0 0.4 0.4 {}
T {Rz 178 k keeps beta*gm1,high*Rz under 0.7 at every corner} -200 -250 0 0 0.25 0.25 {}
C {iopin.sym} -300 -160 0 1 {name=p1 lab=gate}
C {iopin.sym} -300 -120 0 1 {name=p2 lab=out}
C {iopin.sym} -300 -80 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RZ[1:0] w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=gate,mid}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=mid,rc}
T {two 30u/0.5u segments in series, 89 k each} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CC[1:0] model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=rc}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=out}
T {two 5 pF plates, bottom plate on out} 320 40 0 0 0.2 0.2 {}
