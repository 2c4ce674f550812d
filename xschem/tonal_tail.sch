v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_tail.sch  range-switched tail mirror} -200 -420 0 0 0.4 0.4 {}
T {units W=1u L=10u, one diode at ib (4 nA)} -200 -370 0 0 0.25 0.25 {}
T {low range 3 units (12 nA), high range 25 units (100 nA)} -200 -340 0 0 0.25 0.25 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -200 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=ib}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=range_hi}
C {iopin.sym} -300 -80 0 1 {name=p5 lab=tail}
C {iopin.sym} -300 -40 0 1 {name=p6 lab=bal}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MD l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {diode unit, the same size as every copy} 40 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MLO[2:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
T {always on, low-range tail} 240 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MHI[21:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=hi}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {switched in for the high range} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MSR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=range_on}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=hi}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=vss}
T {range switch, short L for its 0.5 V Vth, under 0.4 nA off at ff_hot} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 680 -200 0 0 {name=l18 lab=boost}
C {lab_pin.sym} 720 -170 0 1 {name=l19 lab=hi}
C {lab_pin.sym} 720 -200 0 1 {name=l20 lab=vss}
T {start-up boost switch, as MSR} 740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MI1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l21 lab=range_b}
C {lab_pin.sym} -20 -200 0 0 {name=l22 lab=range_hi}
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MI1P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=range_hi}
C {lab_pin.sym} 20 -270 0 1 {name=l27 lab=range_b}
C {lab_pin.sym} 20 -300 0 1 {name=l28 lab=vdd}
T {input inverter, minimum size} 40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l29 lab=range_on}
C {lab_pin.sym} 180 -200 0 0 {name=l30 lab=range_b}
C {lab_pin.sym} 220 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MI2P l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l34 lab=range_b}
C {lab_pin.sym} 220 -270 0 1 {name=l35 lab=range_on}
C {lab_pin.sym} 220 -300 0 1 {name=l36 lab=vdd}
T {switch driver, minimum size, leaks 0.2 to 0.3 nA at ff_hot} 240 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=MBS1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l37 lab=bal}
C {lab_pin.sym} 680 0 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 720 30 0 1 {name=l39 lab=bsink}
C {lab_pin.sym} 720 0 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MBS2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l41 lab=bsink}
C {lab_pin.sym} 680 100 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 720 130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l44 lab=vss}
T {two stacked units sink ~2 nA, the slewing threshold on bal} 740 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=MBN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=l45 lab=boost}
C {lab_pin.sym} 980 -200 0 0 {name=l46 lab=bal}
C {lab_pin.sym} 1020 -170 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l50 lab=bal}
C {lab_pin.sym} 1020 -270 0 1 {name=l51 lab=boost}
C {lab_pin.sym} 1020 -300 0 1 {name=l52 lab=vdd}
T {boost while bal is low, minimum size as the driver} 1040 -260 0 0 0.2 0.2 {}
