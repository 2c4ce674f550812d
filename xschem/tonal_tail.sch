v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_tail.sch  range-switched tail mirror} -200 -420 0 0 0.4 0.4 {}
T {units W=1u L=10u, one diode at ib (4 nA)} -200 -370 0 0 0.25 0.25 {}
T {low range 3 units (12 nA), high range 22 more (88 nA), burst range a 1 uA ceiling beside them} -200 -340 0 0 0.25 0.25 {}
T {the switched units follow the square root of the pass current up to their ceiling} -200 -310 0 0 0.25 0.25 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -200 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=ib}
C {ipin.sym} -300 -120 0 0 {name=p4 lab=range_hi}
C {iopin.sym} -300 -80 0 1 {name=p5 lab=tail}
C {iopin.sym} -300 -40 0 1 {name=p6 lab=bal}
C {ipin.sym} -300 0 0 0 {name=p7 lab=gate}
C {ipin.sym} -300 40 0 0 {name=p8 lab=burst}
C {ipin.sym} -300 80 0 0 {name=p9 lab=pbias}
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
C {lab_pin.sym} 20 -170 0 1 {name=l23 lab=rst}
C {lab_pin.sym} 20 -200 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MI1P l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -20 -300 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 20 -270 0 1 {name=l27 lab=range_b}
C {lab_pin.sym} 20 -300 0 1 {name=l28 lab=vdd}
T {receiver: 1 nA source (a quarter of the release diode) against a short NMOS,} 40 -260 0 0 0.2 0.2 {}
T {so a 0.6 V or a vdd high pulls range_b down and no input level draws crowbar current} 40 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=MI2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l29 lab=range_on}
C {lab_pin.sym} 180 -200 0 0 {name=l30 lab=range_b}
C {lab_pin.sym} 220 -170 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 220 -200 0 1 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -300 0 0 {name=MI2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 180 -300 0 0 {name=l34 lab=range_b}
C {lab_pin.sym} 220 -270 0 1 {name=l35 lab=range_on}
C {lab_pin.sym} 220 -300 0 1 {name=l36 lab=vdd}
T {switch driver, L=0.5u PMOS leaks 0.07 nA off at ff_hot against 0.4 nA at minimum length} 240 -260 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 1020 -170 0 1 {name=l47 lab=bn}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -300 0 0 {name=MBP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 980 -300 0 0 {name=l50 lab=bal}
C {lab_pin.sym} 1020 -270 0 1 {name=l51 lab=boost}
C {lab_pin.sym} 1020 -300 0 1 {name=l52 lab=vdd}
T {boost while bal is low, minimum size as the driver} 1040 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=MBR1N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l100 lab=burst_b}
C {lab_pin.sym} -20 -500 0 0 {name=l101 lab=burst}
C {lab_pin.sym} 20 -470 0 1 {name=l102 lab=bst}
C {lab_pin.sym} 20 -500 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=MBR1S l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l104 lab=bst}
C {lab_pin.sym} -20 -400 0 0 {name=l105 lab=burst}
C {lab_pin.sym} 20 -370 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 20 -400 0 1 {name=l107 lab=vss}
T {burst receiver as MI1N and MI1P, input stacked to halve its leakage} 40 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -600 0 0 {name=MBR1P l=16u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -630 0 1 {name=l108 lab=vdd}
C {lab_pin.sym} -20 -600 0 0 {name=l109 lab=pbias}
C {lab_pin.sym} 20 -570 0 1 {name=l110 lab=burst_b}
C {lab_pin.sym} 20 -600 0 1 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -500 0 0 {name=MBR2N l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -530 0 1 {name=l112 lab=burst_on}
C {lab_pin.sym} 180 -500 0 0 {name=l113 lab=burst_b}
C {lab_pin.sym} 220 -470 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 220 -500 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -600 0 0 {name=MBR2P l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -630 0 1 {name=l116 lab=vdd}
C {lab_pin.sym} 180 -600 0 0 {name=l117 lab=burst_b}
C {lab_pin.sym} 220 -570 0 1 {name=l118 lab=burst_on}
C {lab_pin.sym} 220 -600 0 1 {name=l119 lab=vdd}
T {burst switch driver, L=0.5u PMOS leaks a fifth of a minimum one when off} 240 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MSRH l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l120 lab=ha}
C {lab_pin.sym} 380 -400 0 0 {name=l121 lab=burst_on}
C {lab_pin.sym} 420 -370 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 420 -400 0 1 {name=l123 lab=vss}
T {burst also opens the high range foot, as MSR} 440 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 300 0 0 {name=MPR l=1u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 270 0 1 {name=l124 lab=vdd}
C {lab_pin.sym} 680 300 0 0 {name=l125 lab=gate}
C {lab_pin.sym} 720 330 0 1 {name=l126 lab=ad}
C {lab_pin.sym} 720 300 0 1 {name=l127 lab=vdd}
T {pass replica, 1/100 of 40u/1u} 740 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MAD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l128 lab=ad}
C {lab_pin.sym} 980 300 0 0 {name=l129 lab=ad}
C {lab_pin.sym} 1020 330 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 1020 300 0 1 {name=l131 lab=vss}
T {replica diode} 1040 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MQ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 120 0 1 {name=l132 lab=qc}
C {lab_pin.sym} 980 150 0 0 {name=l133 lab=qc}
C {lab_pin.sym} 1020 180 0 1 {name=l134 lab=ad}
C {lab_pin.sym} 1020 150 0 1 {name=l135 lab=vss}
T {translinear loop MAD MQ2 MQ4 MQ3, all 0.3u/0.13u for a Vth that keeps a 1 nA diode above 4 kT/q at ff and 70 C:} 1040 180 0 0 0.2 0.2 {}
T {qd carries sqrt(Iref * (Ireplica + Iref)), so the tail grows at most as the square root} 1040 200 0 0 0.2 0.2 {}
T {of the pass current and its local loop through the gate stays below one} 1040 220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MQR l=32u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 1 {name=l136 lab=qs}
C {lab_pin.sym} 1280 0 0 0 {name=l137 lab=pbias}
C {lab_pin.sym} 1320 30 0 1 {name=l138 lab=qc}
C {lab_pin.sym} 1320 0 0 1 {name=l139 lab=vdd}
T {Iref ~0.5 nA, an eighth of the release diode} 1340 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -100 0 0 {name=MQSH l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l140 lab=vdd}
C {lab_pin.sym} 1280 -100 0 0 {name=l141 lab=range_b}
C {lab_pin.sym} 1320 -70 0 1 {name=l142 lab=qs}
C {lab_pin.sym} 1320 -100 0 1 {name=l143 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -100 0 0 {name=MQSB l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l144 lab=vdd}
C {lab_pin.sym} 1480 -100 0 0 {name=l145 lab=burst_b}
C {lab_pin.sym} 1520 -70 0 1 {name=l146 lab=qs}
C {lab_pin.sym} 1520 -100 0 1 {name=l147 lab=vdd}
T {Iref on in the high and burst ranges only, L=0.5u for little leakage} 1540 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MQ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 270 0 1 {name=l148 lab=qs}
C {lab_pin.sym} 1280 300 0 0 {name=l149 lab=qc}
C {lab_pin.sym} 1320 330 0 1 {name=l150 lab=qd}
C {lab_pin.sym} 1320 300 0 1 {name=l151 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=MQ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 370 0 1 {name=l152 lab=qd}
C {lab_pin.sym} 1280 400 0 0 {name=l153 lab=qd}
C {lab_pin.sym} 1320 430 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1320 400 0 1 {name=l155 lab=vss}
T {follower diode} 1340 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MAS[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l156 lab=hs}
C {lab_pin.sym} 380 300 0 0 {name=l157 lab=qd}
C {lab_pin.sym} 420 330 0 1 {name=l158 lab=ha}
C {lab_pin.sym} 420 300 0 1 {name=l159 lab=vss}
T {high range follower, 4 copies of MQ3} 440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 0 0 0 {name=MBC l=2u w=50u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 1 {name=l160 lab=tail}
C {lab_pin.sym} 1680 0 0 0 {name=l161 lab=ib}
C {lab_pin.sym} 1720 30 0 1 {name=l162 lab=hb}
C {lab_pin.sym} 1720 0 0 1 {name=l163 lab=vss}
T {burst ceiling, about 1 uA (250 units at L=2u)} 1740 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 300 0 0 {name=MASB[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 270 0 1 {name=l164 lab=hb}
C {lab_pin.sym} 1680 300 0 0 {name=l165 lab=qd}
C {lab_pin.sym} 1720 330 0 1 {name=l166 lab=hbs}
C {lab_pin.sym} 1720 300 0 1 {name=l167 lab=vss}
T {burst follower, 6 copies of MQ3, 10 with MAS} 1740 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 300 0 0 {name=MSBB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 270 0 1 {name=l168 lab=hb}
C {lab_pin.sym} 1880 300 0 0 {name=l169 lab=boost}
C {lab_pin.sym} 1920 330 0 1 {name=l170 lab=hbs}
C {lab_pin.sym} 1920 300 0 1 {name=l171 lab=vss}
T {boost bypasses the burst follower too} 1940 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 450 0 0 {name=MSRS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 420 0 1 {name=l172 lab=hbs}
C {lab_pin.sym} 1680 450 0 0 {name=l173 lab=burst_on}
C {lab_pin.sym} 1720 480 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 1720 450 0 1 {name=l175 lab=vss}
T {burst switch, 1u for the 1 uA ceiling} 1740 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MQB1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 270 0 1 {name=l200 lab=qd}
C {lab_pin.sym} 1480 300 0 0 {name=l201 lab=ib}
C {lab_pin.sym} 1520 330 0 1 {name=l202 lab=qb1}
C {lab_pin.sym} 1520 300 0 1 {name=l203 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=MQB2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l204 lab=qb1}
C {lab_pin.sym} 1480 400 0 0 {name=l205 lab=ib}
C {lab_pin.sym} 1520 430 0 1 {name=l206 lab=qb2}
C {lab_pin.sym} 1520 400 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=MQB3 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l208 lab=qb2}
C {lab_pin.sym} 1480 500 0 0 {name=l209 lab=ib}
C {lab_pin.sym} 1520 530 0 1 {name=l210 lab=qb3}
C {lab_pin.sym} 1520 500 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MQB4 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l212 lab=qb3}
C {lab_pin.sym} 1480 600 0 0 {name=l213 lab=ib}
C {lab_pin.sym} 1520 630 0 1 {name=l214 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l215 lab=vss}
T {four stacked units, ~1 nA off qd: the follower starts near zero and 10 x 1 nA stays under the 12 nA base} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MI1S l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l300 lab=rst}
C {lab_pin.sym} -20 -100 0 0 {name=l301 lab=range_hi}
C {lab_pin.sym} 20 -70 0 1 {name=l302 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l303 lab=vss}
T {input stacked, leaks 0.09 nA at ff_hot against 0.29 nA for one device} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -100 0 0 {name=MKHB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -130 0 1 {name=l408 lab=hb}
C {lab_pin.sym} 2180 -100 0 0 {name=l409 lab=burst_b}
C {lab_pin.sym} 2220 -70 0 1 {name=l410 lab=tail}
C {lab_pin.sym} 2220 -100 0 1 {name=l411 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -100 0 0 {name=MKHBS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -130 0 1 {name=l412 lab=hbs}
C {lab_pin.sym} 2380 -100 0 0 {name=l413 lab=burst_b}
C {lab_pin.sym} 2420 -70 0 1 {name=l414 lab=tail}
C {lab_pin.sym} 2420 -100 0 1 {name=l415 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 200 0 0 {name=MKHA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 170 0 1 {name=l416 lab=ha}
C {lab_pin.sym} 2180 200 0 0 {name=l417 lab=burst_b}
C {lab_pin.sym} 2220 230 0 1 {name=l418 lab=hm}
C {lab_pin.sym} 2220 200 0 1 {name=l419 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MKHA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 270 0 1 {name=l420 lab=hm}
C {lab_pin.sym} 2180 300 0 0 {name=l421 lab=range_b}
C {lab_pin.sym} 2220 330 0 1 {name=l422 lab=tail}
C {lab_pin.sym} 2220 300 0 1 {name=l423 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MKHA3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l424 lab=hm}
C {lab_pin.sym} 2380 300 0 0 {name=l425 lab=burst_on}
C {lab_pin.sym} 2420 330 0 1 {name=l426 lab=tail}
C {lab_pin.sym} 2420 300 0 1 {name=l427 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 200 0 0 {name=MKQS1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 170 0 1 {name=l428 lab=qs}
C {lab_pin.sym} 2680 200 0 0 {name=l429 lab=burst_b}
C {lab_pin.sym} 2720 230 0 1 {name=l430 lab=qsm}
C {lab_pin.sym} 2720 200 0 1 {name=l431 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2700 300 0 0 {name=MKQS2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2720 270 0 1 {name=l432 lab=qsm}
C {lab_pin.sym} 2680 300 0 0 {name=l433 lab=range_b}
C {lab_pin.sym} 2720 330 0 1 {name=l434 lab=vss}
C {lab_pin.sym} 2720 300 0 1 {name=l435 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 300 0 0 {name=MKQS3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2920 270 0 1 {name=l436 lab=qsm}
C {lab_pin.sym} 2880 300 0 0 {name=l437 lab=burst_on}
C {lab_pin.sym} 2920 330 0 1 {name=l438 lab=vss}
C {lab_pin.sym} 2920 300 0 1 {name=l439 lab=vss}
T {burst stack parked on tail outside burst: no charge step when burst rises} 2160 -30 0 0 0.2 0.2 {}
T {high-range foot parked on tail in the low range; hm is tail or vss in every range} 2160 380 0 0 0.2 0.2 {}
T {follower supply held at vss in the low range; qsm is vss or qs in every range} 2660 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MBNS l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=l440 lab=bn}
C {lab_pin.sym} 2180 600 0 0 {name=l441 lab=ib}
C {lab_pin.sym} 2220 630 0 1 {name=l442 lab=vss}
C {lab_pin.sym} 2220 600 0 1 {name=l443 lab=vss}
T {boost inverter sinks one unit, so boost falls over about a microsecond} 2160 680 0 0 0.2 0.2 {}
T {instead of within the solver step, and bal near its threshold draws 4 nA at most} 2160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 -400 0 0 {name=MKR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=l460 lab=rst}
C {lab_pin.sym} 2180 -400 0 0 {name=l461 lab=range_b}
C {lab_pin.sym} 2220 -370 0 1 {name=l462 lab=vss}
C {lab_pin.sym} 2220 -400 0 1 {name=l463 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -400 0 0 {name=MKB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -430 0 1 {name=l464 lab=bst}
C {lab_pin.sym} 2380 -400 0 0 {name=l465 lab=burst_b}
C {lab_pin.sym} 2420 -370 0 1 {name=l466 lab=vss}
C {lab_pin.sym} 2420 -400 0 1 {name=l467 lab=vss}
T {receiver feet held at vss while the input is low, so rst and bst never float} 2160 -330 0 0 0.2 0.2 {}
