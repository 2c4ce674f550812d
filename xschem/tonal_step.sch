v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_step.sch  pass gate paths for fast supply steps} -200 -420 0 0 0.4 0.4 {}
T {each path senses vdd through a small capacitor and drives the gate only while its detector fires} -200 -370 0 0 0.25 0.25 {}
T {no output current at rest, so the loop's small-signal path is unchanged} -200 -340 0 0 0.25 0.25 {}
C {iopin.sym} -300 -240 0 1 {name=p1 lab=vdd}
C {iopin.sym} -300 -200 0 1 {name=p2 lab=vss}
C {iopin.sym} -300 -160 0 1 {name=p3 lab=ib}
C {iopin.sym} -300 -120 0 1 {name=p4 lab=gate}
T {rising supply: source into the gate} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MUD l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=u}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=u}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {sense diode, 1u/1u: carries the 0.3 pF charging current} 40 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 100 0 0 {name=CU model=cap_cmim w=20.0e-6 l=20.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l5 lab=u}
C {lab_pin.sym} 0 130 0 0 {name=l6 lab=vss}
T {0.6 pF to vss: u lags a rising vdd, the large sense current fires MUT early} 20 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MUB[9:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=u,ub[8:0]}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=ib}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=ub[8:0],vss}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=vss}
T {ten stacked tail units, about 0.5 nA of bias} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MUT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -130 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=u}
C {lab_pin.sym} 320 -70 0 1 {name=l13 lab=udet}
C {lab_pin.sym} 320 -100 0 1 {name=l14 lab=vdd}
T {detector copy of MUD} 340 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MUK[1:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l15 lab=udet,uk}
C {lab_pin.sym} 280 300 0 0 {name=l16 lab=ib}
C {lab_pin.sym} 320 330 0 1 {name=l17 lab=uk,vss}
C {lab_pin.sym} 320 300 0 1 {name=l18 lab=vss}
T {two stacked units: fires at about four times the bias} 340 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=MUIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l20 lab=udet}
C {lab_pin.sym} 620 -70 0 1 {name=l21 lab=udet_b}
C {lab_pin.sym} 620 -100 0 1 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=MUIN[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 70 0 1 {name=l23 lab=udet_b,uin}
C {lab_pin.sym} 580 100 0 0 {name=l24 lab=udet}
C {lab_pin.sym} 620 130 0 1 {name=l25 lab=uin,vss}
C {lab_pin.sym} 620 100 0 1 {name=l26 lab=vss}
T {inverter, stacked pull-down to cut its off-state leakage} 640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=MUO l=1u w=16u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 880 -100 0 0 {name=l28 lab=u}
C {lab_pin.sym} 920 -70 0 1 {name=l29 lab=ua}
C {lab_pin.sym} 920 -100 0 1 {name=l30 lab=vdd}
T {16 fingers of MUD's size: 16 x 0.6 pF, more overdrives the gate at ff_hot} 940 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=MUS l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 70 0 1 {name=l31 lab=ua}
C {lab_pin.sym} 880 100 0 0 {name=l32 lab=udet_b}
C {lab_pin.sym} 920 130 0 1 {name=l33 lab=gate}
C {lab_pin.sym} 920 100 0 1 {name=l34 lab=vdd}
T {switch, L=1u leaks little into the gate at ff_hot} 940 130 0 0 0.2 0.2 {}
T {falling supply: sink from the gate} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=CD model=cap_cmim w=14.1e-6 l=14.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l35 lab=f}
C {lab_pin.sym} 0 730 0 0 {name=l36 lab=vdd}
T {0.3 pF from vdd, bottom plate on vdd} 20 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MFC l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l37 lab=pf}
C {lab_pin.sym} 280 700 0 0 {name=l38 lab=ib}
C {lab_pin.sym} 320 730 0 1 {name=l39 lab=f}
C {lab_pin.sym} 320 700 0 1 {name=l40 lab=vss}
T {common gate on ib, 4u/1u: f rests near 0.15 V, conducts as vdd pulls f down} 340 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MFB[9:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 870 0 1 {name=l41 lab=f,fb[8:0]}
C {lab_pin.sym} 280 900 0 0 {name=l42 lab=ib}
C {lab_pin.sym} 320 930 0 1 {name=l43 lab=fb[8:0],vss}
C {lab_pin.sym} 320 900 0 1 {name=l44 lab=vss}
T {ten stacked units, as MUB} 340 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MFP l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l46 lab=pf}
C {lab_pin.sym} 620 530 0 1 {name=l47 lab=pf}
C {lab_pin.sym} 620 500 0 1 {name=l48 lab=vdd}
T {diode of the common-gate current} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MFT l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l50 lab=pf}
C {lab_pin.sym} 920 530 0 1 {name=l51 lab=fdet}
C {lab_pin.sym} 920 500 0 1 {name=l52 lab=vdd}
T {detector copy of MFP} 940 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 700 0 0 {name=MFK[1:0] l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l53 lab=fdet,fk}
C {lab_pin.sym} 880 700 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 920 730 0 1 {name=l55 lab=fk,vss}
C {lab_pin.sym} 920 700 0 1 {name=l56 lab=vss}
T {two stacked units, as MUK} 940 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 500 0 0 {name=MFIP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 470 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1180 500 0 0 {name=l58 lab=fdet}
C {lab_pin.sym} 1220 530 0 1 {name=l59 lab=fdet_b}
C {lab_pin.sym} 1220 500 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 700 0 0 {name=MFIN[1:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l61 lab=fdet_b,fin}
C {lab_pin.sym} 1180 700 0 0 {name=l62 lab=fdet}
C {lab_pin.sym} 1220 730 0 1 {name=l63 lab=fin,vss}
C {lab_pin.sym} 1220 700 0 1 {name=l64 lab=vss}
T {inverter, as on the rising side} 1240 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=MFS l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1480 500 0 0 {name=l66 lab=fdet_b}
C {lab_pin.sym} 1520 530 0 1 {name=l67 lab=fq}
C {lab_pin.sym} 1520 500 0 1 {name=l68 lab=vdd}
T {switch at the source of MFQ} 1540 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 700 0 0 {name=MFQ l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l69 lab=fq}
C {lab_pin.sym} 1480 700 0 0 {name=l70 lab=pf}
C {lab_pin.sym} 1520 730 0 1 {name=l71 lab=fz}
C {lab_pin.sym} 1520 700 0 1 {name=l72 lab=vdd}
T {copy of MFP into the NMOS mirror, only while fdet is high} 1540 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 700 0 0 {name=MZD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 670 0 1 {name=l73 lab=fz}
C {lab_pin.sym} 1780 700 0 0 {name=l74 lab=fz}
C {lab_pin.sym} 1820 730 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1820 700 0 1 {name=l76 lab=vss}
T {mirror diode} 1840 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 700 0 0 {name=MZO[20:0] l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 670 0 1 {name=l77 lab=fa}
C {lab_pin.sym} 2080 700 0 0 {name=l78 lab=fz}
C {lab_pin.sym} 2120 730 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2120 700 0 1 {name=l80 lab=vss}
T {21 copies of MZD: 26 overdrive the gate at ff_hot, 20 let ss_cold sag} 2140 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=MZS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 470 0 1 {name=l81 lab=gate}
C {lab_pin.sym} 2080 500 0 0 {name=l82 lab=fdet}
C {lab_pin.sym} 2120 530 0 1 {name=l83 lab=fa}
C {lab_pin.sym} 2120 500 0 1 {name=l84 lab=vss}
T {switch, short L: an off NMOS leaks least at short L} 2140 530 0 0 0.2 0.2 {}
