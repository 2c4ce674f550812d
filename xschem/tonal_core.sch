v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_core.sch  tail, amplifier, pass device and Miller network} -300 -520 0 0 0.4 0.4 {}
T {the drawn and extracted unit} -300 -470 0 0 0.25 0.25 {}
C {iopin.sym} -400 -380 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -340 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 -300 0 1 {name=p3 lab=ib}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=range_hi}
C {ipin.sym} -400 -220 0 0 {name=p5 lab=vref}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=vfb}
C {iopin.sym} -400 -140 0 1 {name=p7 lab=vout}
C {ipin.sym} -400 -100 0 0 {name=p8 lab=burst}
C {tonal_tail.sym} 0 0 0 0 {name=xtail}
C {lab_pin.sym} 0 -80 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 0 110 0 0 {name=l2 lab=vss}
C {lab_pin.sym} -100 -30 0 0 {name=l3 lab=ib}
C {lab_pin.sym} -100 0 0 0 {name=l4 lab=range_hi}
C {lab_pin.sym} -100 30 0 0 {name=l5 lab=bal}
C {lab_pin.sym} 100 0 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 100 30 0 1 {name=l46 lab=gate}
C {lab_pin.sym} -100 60 0 0 {name=l79 lab=burst}
C {lab_pin.sym} 100 60 0 1 {name=l80 lab=rsense}
C {tonal_ea.sym} 400 0 0 0 {name=xea}
C {lab_pin.sym} 400 -80 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 400 80 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 300 -30 0 0 {name=l9 lab=vref}
C {lab_pin.sym} 300 0 0 0 {name=l10 lab=vfb}
C {lab_pin.sym} 300 30 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 500 -30 0 1 {name=l12 lab=gate}
C {lab_pin.sym} 500 30 0 1 {name=l13 lab=bal}
C {tonal_pass.sym} 800 0 0 0 {name=xpass}
C {lab_pin.sym} 800 -60 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 720 0 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 880 0 0 1 {name=l16 lab=vout}
C {tonal_miller.sym} 800 200 0 0 {name=xmiller}
C {lab_pin.sym} 720 200 0 0 {name=l17 lab=gate}
C {lab_pin.sym} 880 200 0 1 {name=l18 lab=vout}
C {lab_pin.sym} 800 260 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MRS l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=rsense}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=ib}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=vss}
T {copy of ib at tail-unit size, pulls rsense once the reference runs} 40 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MRD l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} -20 500 0 0 {name=l25 lab=rsense}
C {lab_pin.sym} 20 530 0 1 {name=l26 lab=rsense}
C {lab_pin.sym} 20 500 0 1 {name=l27 lab=vdd}
T {diode of the release mirror, 1u/4u, same size as MRC} 40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=MRC l=12u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l28 lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l29 lab=rsense}
C {lab_pin.sym} 320 530 0 1 {name=l30 lab=release}
C {lab_pin.sym} 320 500 0 1 {name=l31 lab=vdd}
T {mirror lifts release to vdd once ib flows, a third of MRD for a 200 us hold} 340 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 700 0 0 {name=MRP l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l32 lab=release}
C {lab_pin.sym} 280 700 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 320 730 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 320 700 0 1 {name=l35 lab=vss}
T {off-state leak holds release low with no ib, short L leaks least} 340 730 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=MPU l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 470 0 1 {name=l36 lab=vdd}
C {lab_pin.sym} 580 500 0 0 {name=l37 lab=release}
C {lab_pin.sym} 620 530 0 1 {name=l38 lab=gate}
C {lab_pin.sym} 620 500 0 1 {name=l39 lab=vdd}
T {gate pull-up until release rises, L=1u: leaks 0.1 nA, not 1.3 nA, at ff_hot and stays weak while release lags a supply step} 640 530 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 900 0 0 {name=CREL model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 870 0 0 {name=l44 lab=release}
C {lab_pin.sym} 300 930 0 0 {name=l45 lab=vss}
T {1 pF on release: the hold outlasts the supply ramp} 320 930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 500 0 0 {name=MV1 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 880 500 0 0 {name=l48 lab=sv1}
C {lab_pin.sym} 920 530 0 1 {name=l49 lab=sv1}
C {lab_pin.sym} 920 500 0 1 {name=l50 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MV2 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l51 lab=sv1}
C {lab_pin.sym} 880 600 0 0 {name=l52 lab=tap}
C {lab_pin.sym} 920 630 0 1 {name=l53 lab=tap}
C {lab_pin.sym} 920 600 0 1 {name=l54 lab=sv1}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 700 0 0 {name=MV3 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 670 0 1 {name=l55 lab=tap}
C {lab_pin.sym} 880 700 0 0 {name=l56 lab=sv3}
C {lab_pin.sym} 920 730 0 1 {name=l57 lab=sv3}
C {lab_pin.sym} 920 700 0 1 {name=l58 lab=tap}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=MV4 l=10u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 770 0 1 {name=l59 lab=sv3}
C {lab_pin.sym} 880 800 0 0 {name=l60 lab=vss}
C {lab_pin.sym} 920 830 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 920 800 0 1 {name=l62 lab=sv3}
T {four equal diodes in their own wells: tap = vdd / 2 at any corner} 940 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MCA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1180 600 0 0 {name=l64 lab=tap}
C {lab_pin.sym} 1220 630 0 1 {name=l65 lab=ctail}
C {lab_pin.sym} 1220 600 0 1 {name=l66 lab=vss}
T {4 x MCB: trips near vdd = 0.95 V, leaves MCB under 1 nA at 1.08 V} 1240 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=MCB l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l67 lab=release}
C {lab_pin.sym} 1480 600 0 0 {name=l68 lab=vref}
C {lab_pin.sym} 1520 630 0 1 {name=l69 lab=ctail}
C {lab_pin.sym} 1520 600 0 1 {name=l70 lab=vss}
T {holds release down while vdd / 2 is below vref, so a dip re-arms the hold} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MCT1 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=l71 lab=ctail}
C {lab_pin.sym} 1180 800 0 0 {name=l72 lab=ib}
C {lab_pin.sym} 1220 830 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MCT2 l=10u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 870 0 1 {name=l75 lab=ctail}
C {lab_pin.sym} 1180 900 0 0 {name=l76 lab=ib}
C {lab_pin.sym} 1220 930 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l78 lab=vss}
T {two units, 8 nA: six times MRC, to discharge release within a dip} 1240 930 0 0 0.2 0.2 {}
