v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_tail.sch  range-switched tail mirror} -200 -420 0 0 0.4 0.4 {}
T {units W=1u L=10u, one diode at ib (4 nA)} -200 -370 0 0 0.25 0.25 {}
T {low range 3 units (12 nA), high range 25 units (100 nA) at 0.5 uA and above} -200 -340 0 0 0.25 0.25 {}
T {below 0.5 uA the high units follow the pass current, so both ranges cross alike} -200 -310 0 0 0.25 0.25 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -200 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=ib}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=range_hi}
C {iopin.sym} -300 -80 0 1 {name=p5 lab=tail}
C {iopin.sym} -300 -40 0 1 {name=p6 lab=bal}
C {ipin.sym} -300 0 0 0 {name=p7 lab=gate}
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
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=hs}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
T {high range, switched at the source so the drains stay on tail} 440 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MSR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l13 lab=ha}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=range_on}
C {lab_pin.sym} 420 -170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=vss}
T {range switch at the foot, short L for its 0.5 V Vth} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -200 0 0 {name=MSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 -230 0 1 {name=l17 lab=hs}
C {lab_pin.sym} 680 -200 0 0 {name=l18 lab=boost}
C {lab_pin.sym} 720 -170 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 720 -200 0 1 {name=l20 lab=vss}
T {start-up boost switch, bypasses the pass-current limit} 740 -170 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MAS l=0.25u w=9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l53 lab=hs}
C {lab_pin.sym} 380 300 0 0 {name=l54 lab=ad}
C {lab_pin.sym} 420 330 0 1 {name=l55 lab=ha}
C {lab_pin.sym} 420 300 0 1 {name=l56 lab=vss}
T {30 x MAD, L=0.25u: little leakage at zero gate voltage, and a DC loop that stays negative at ff}  440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPR l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l58 lab=gate}
C {lab_pin.sym} 720 330 0 1 {name=l59 lab=ad}
C {lab_pin.sym} 720 300 0 1 {name=l60 lab=vdd}
T {pass replica, 1/100 of 40u/1u} 740 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MAD l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l61 lab=ad}
C {lab_pin.sym} 980 300 0 0 {name=l62 lab=ad}
C {lab_pin.sym} 1020 330 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l64 lab=vss}
T {replica diode} 1040 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MAB1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l65 lab=ad}
C {lab_pin.sym} 1280 300 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 1320 330 0 1 {name=l67 lab=abl}
C {lab_pin.sym} 1320 300 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MAB2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l69 lab=abl}
C {lab_pin.sym} 1280 400 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 1320 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l72 lab=vss}
T {~2 nA bleed: no adaptive tail below about 200 nA of pass current} 1340 430 0 0 0.2 0.2 {}
