v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_ea.sch  weak-inversion error amplifier} -200 -420 0 0 0.4 0.4 {}
T {vfb on the diode side, so a rising vout raises out (the pass gate)} -200 -370 0 0 0.25 0.25 {}
T {each device is two halves (A, B) for the common-centroid layout} -200 -340 0 0 0.25 0.25 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -200 0 1 {name=p2 lab=vss}
C {ipin.sym} -300 -160 0 0 {name=p3 lab=vref}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=vfb}
C {iopin.sym} -300 -80 0 1 {name=p5 lab=tail}
C {opin.sym} -300 -40 0 0 {name=p6 lab=out}
C {opin.sym} -300 0 0 0 {name=p7 lab=bal}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1A l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=mir}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vfb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 150 0 0 0 {name=M1B l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l5 lab=mir}
C {lab_pin.sym} 130 0 0 0 {name=l6 lab=vfb}
C {lab_pin.sym} 170 30 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 170 0 0 1 {name=l8 lab=vss}
T {pair, 2 x 5u/2u = 20 um2 a side, L=2u keeps Vth near 0.2 V} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2A l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=out}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=vref}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=M2B l=2u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 1 {name=l13 lab=out}
C {lab_pin.sym} 530 0 0 0 {name=l14 lab=vref}
C {lab_pin.sym} 570 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 570 0 0 1 {name=l16 lab=vss}
T {pair, output side} 440 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M3A l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l18 lab=mir}
C {lab_pin.sym} 20 -170 0 1 {name=l19 lab=mir}
C {lab_pin.sym} 20 -200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 150 -200 0 0 {name=M3B l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 170 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 130 -200 0 0 {name=l22 lab=mir}
C {lab_pin.sym} 170 -170 0 1 {name=l23 lab=mir}
C {lab_pin.sym} 170 -200 0 1 {name=l24 lab=vdd}
T {mirror diode, 2 x 5u/4u = 40 um2, L=4u for gain} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M4A l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=l26 lab=mir}
C {lab_pin.sym} 420 -170 0 1 {name=l27 lab=out}
C {lab_pin.sym} 420 -200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 -200 0 0 {name=M4B l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 570 -230 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 530 -200 0 0 {name=l30 lab=mir}
C {lab_pin.sym} 570 -170 0 1 {name=l31 lab=out}
C {lab_pin.sym} 570 -200 0 1 {name=l32 lab=vdd}
T {mirror output} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=M5A l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=l34 lab=mir}
C {lab_pin.sym} 820 -170 0 1 {name=l35 lab=bal}
C {lab_pin.sym} 820 -200 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -200 0 0 {name=M5B l=4u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 970 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 930 -200 0 0 {name=l38 lab=mir}
C {lab_pin.sym} 970 -170 0 1 {name=l39 lab=bal}
C {lab_pin.sym} 970 -200 0 1 {name=l40 lab=vdd}
T {1:1 replica of the diode current, low while slewing} 840 -150 0 0 0.2 0.2 {}
