v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_divider.sch  rhigh feedback divider, gain 1.2} -200 -300 0 0 0.4 0.4 {}
T {six equal 5 M units, one on top and five below, 20 nA at 0.6 V} -200 -250 0 0 0.25 0.25 {}
C {iopin.sym} -300 -160 0 1 {name=p1 lab=vout}
C {opin.sym} -300 -120 0 0 {name=p2 lab=fb}
C {iopin.sym} -300 -80 0 1 {name=p3 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RT w=0.5e-6 l=49e-6 model=rhigh body=vss spiceprefix=X b=33 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vout}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=fb}
T {5.0 M unit, 34 runs of 49u at w=0.5u} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 0 0 0 {name=RB[4:0] w=0.5e-6 l=49e-6 model=rhigh body=vss spiceprefix=X b=33 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=fb,n1,n2,n3,n4}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=n1,n2,n3,n4,vss}
T {five units in series, 25 M} 320 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CFF model=cap_cmim w=31.6e-6 l=31.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=fb}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vout}
T {1.5 pF C_ff cancels the string's own pole at fb, bottom plate on vout} 620 40 0 0 0.2 0.2 {}
C {capa.sym} 900 0 0 0 {name=CWF m=1 value=10f}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=fb}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=vss}
T {wire load estimate, fb} 920 40 0 0 0.2 0.2 {}
