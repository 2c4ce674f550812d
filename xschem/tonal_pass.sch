v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_pass.sch  PMOS pass device} -200 -300 0 0 0.4 0.4 {}
C {iopin.sym} -300 -160 0 1 {name=p1 lab=vdd}
C {ipin.sym} -300 -120 0 0 {name=p2 lab=gate}
C {iopin.sym} -300 -80 0 1 {name=p3 lab=out}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP l=1u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gate}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {40u/1u: 5.02 uA at ss_cold with the gate at 0.67 V,} 40 30 0 0 0.2 0.2 {}
T {3 nA at ff_hot with Vsg = 50 mV, weak inversion at 520 nA} 40 50 0 0 0.2 0.2 {}
