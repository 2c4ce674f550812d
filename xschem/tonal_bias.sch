v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tonal_bias.sch  nanoamp reference with start-up} -200 -560 0 0 0.4 0.4 {}
T {typed out by draw_tonal_bias.py, edit the script} -200 -510 0 0 0.25 0.25 {}
C {iopin.sym} -160 -440 0 1 {name=p1 lab=vdd}
N -160 -440 -100 -440 {lab=vdd}
C {lab_pin.sym} -100 -440 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {iopin.sym} -160 -400 0 1 {name=p2 lab=vss}
N -160 -400 -100 -400 {lab=vss}
C {lab_pin.sym} -100 -400 0 1 {name=l13 sig_type=std_logic lab=vss}
C {iopin.sym} -160 -360 0 1 {name=p3 lab=ib}
N -160 -360 -100 -360 {lab=ib}
C {lab_pin.sym} -100 -360 0 1 {name=l16 sig_type=std_logic lab=ib}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=M1 l=54u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -200 -50 -200 {lab=scm_gate}
C {lab_pin.sym} -50 -200 0 0 {name=l19 sig_type=std_logic lab=scm_gate}
N 20 -230 20 -250 {lab=vdd}
C {lab_pin.sym} 20 -250 0 1 {name=l21 sig_type=std_logic lab=vdd}
N 20 -170 20 -150 {lab=scm_tap}
C {lab_pin.sym} 20 -150 0 1 {name=l23 sig_type=std_logic lab=scm_tap}
N 20 -200 50 -200 {lab=vdd}
C {lab_pin.sym} 50 -200 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -40 0 0 {name=M2 l=32u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -20 -40 -50 -40 {lab=scm_gate}
C {lab_pin.sym} -50 -40 0 0 {name=l28 sig_type=std_logic lab=scm_gate}
N 20 -70 20 -90 {lab=scm_tap}
C {lab_pin.sym} 20 -90 0 1 {name=l30 sig_type=std_logic lab=scm_tap}
N 20 -10 20 10 {lab=scm_gate}
C {lab_pin.sym} 20 10 0 1 {name=l32 sig_type=std_logic lab=scm_gate}
N 20 -40 50 -40 {lab=vdd}
C {lab_pin.sym} 50 -40 0 1 {name=l34 sig_type=std_logic lab=vdd}
T {self-cascode in moderate inversion sets ib} -60 40 0 0 0.2 0.2 {}
T {L ratio 54:32 trims ib to 4 nA} -60 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=M3A l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -200 250 -200 {lab=pair_gate}
C {lab_pin.sym} 250 -200 0 0 {name=l39 sig_type=std_logic lab=pair_gate}
N 320 -230 320 -250 {lab=pair_stack}
C {lab_pin.sym} 320 -250 0 1 {name=l41 sig_type=std_logic lab=pair_stack}
N 320 -170 320 -150 {lab=pair_gate}
C {lab_pin.sym} 320 -150 0 1 {name=l43 sig_type=std_logic lab=pair_gate}
N 320 -200 350 -200 {lab=vdd}
C {lab_pin.sym} 350 -200 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -360 0 0 {name=M3B l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 280 -360 250 -360 {lab=pair_gate}
C {lab_pin.sym} 250 -360 0 0 {name=l48 sig_type=std_logic lab=pair_gate}
N 320 -390 320 -410 {lab=vdd}
C {lab_pin.sym} 320 -410 0 1 {name=l50 sig_type=std_logic lab=vdd}
N 320 -330 320 -310 {lab=pair_stack}
C {lab_pin.sym} 320 -310 0 1 {name=l52 sig_type=std_logic lab=pair_stack}
N 320 -360 350 -360 {lab=vdd}
C {lab_pin.sym} 350 -360 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -40 0 0 {name=M4A l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 480 -40 450 -40 {lab=pair_gate}
C {lab_pin.sym} 450 -40 0 0 {name=l57 sig_type=std_logic lab=pair_gate}
N 520 -70 520 -90 {lab=scm_tap}
C {lab_pin.sym} 520 -90 0 1 {name=l59 sig_type=std_logic lab=scm_tap}
N 520 -10 520 10 {lab=mirror_gate}
C {lab_pin.sym} 520 10 0 1 {name=l61 sig_type=std_logic lab=mirror_gate}
N 520 -40 550 -40 {lab=vdd}
C {lab_pin.sym} 550 -40 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -40 0 0 {name=M4B l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 -40 650 -40 {lab=pair_gate}
C {lab_pin.sym} 650 -40 0 0 {name=l66 sig_type=std_logic lab=pair_gate}
N 720 -70 720 -90 {lab=scm_tap}
C {lab_pin.sym} 720 -90 0 1 {name=l68 sig_type=std_logic lab=scm_tap}
N 720 -10 720 10 {lab=mirror_gate}
C {lab_pin.sym} 720 10 0 1 {name=l70 sig_type=std_logic lab=mirror_gate}
N 720 -40 750 -40 {lab=vdd}
C {lab_pin.sym} 750 -40 0 1 {name=l72 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -40 0 0 {name=M4C l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 880 -40 850 -40 {lab=pair_gate}
C {lab_pin.sym} 850 -40 0 0 {name=l75 sig_type=std_logic lab=pair_gate}
N 920 -70 920 -90 {lab=scm_tap}
C {lab_pin.sym} 920 -90 0 1 {name=l77 sig_type=std_logic lab=scm_tap}
N 920 -10 920 10 {lab=mirror_gate}
C {lab_pin.sym} 920 10 0 1 {name=l79 sig_type=std_logic lab=mirror_gate}
N 920 -40 950 -40 {lab=vdd}
C {lab_pin.sym} 950 -40 0 1 {name=l81 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -40 0 0 {name=M4D l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1080 -40 1050 -40 {lab=pair_gate}
C {lab_pin.sym} 1050 -40 0 0 {name=l84 sig_type=std_logic lab=pair_gate}
N 1120 -70 1120 -90 {lab=scm_tap}
C {lab_pin.sym} 1120 -90 0 1 {name=l86 sig_type=std_logic lab=scm_tap}
N 1120 -10 1120 10 {lab=mirror_gate}
C {lab_pin.sym} 1120 10 0 1 {name=l88 sig_type=std_logic lab=mirror_gate}
N 1120 -40 1150 -40 {lab=vdd}
C {lab_pin.sym} 1150 -40 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {two in series against four in parallel} 240 40 0 0 0.2 0.2 {}
T {8:1 density at 2:1 current gives the PTAT drop} 240 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -360 0 0 {name=MO1 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 -360 1250 -360 {lab=pair_gate}
C {lab_pin.sym} 1250 -360 0 0 {name=l95 sig_type=std_logic lab=pair_gate}
N 1320 -390 1320 -410 {lab=vdd}
C {lab_pin.sym} 1320 -410 0 1 {name=l97 sig_type=std_logic lab=vdd}
N 1320 -330 1320 -310 {lab=out_stack}
C {lab_pin.sym} 1320 -310 0 1 {name=l99 sig_type=std_logic lab=out_stack}
N 1320 -360 1350 -360 {lab=vdd}
C {lab_pin.sym} 1350 -360 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MO2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1280 -200 1250 -200 {lab=pair_gate}
C {lab_pin.sym} 1250 -200 0 0 {name=l104 sig_type=std_logic lab=pair_gate}
N 1320 -230 1320 -250 {lab=out_stack}
C {lab_pin.sym} 1320 -250 0 1 {name=l106 sig_type=std_logic lab=out_stack}
N 1320 -170 1320 -150 {lab=ib}
C {lab_pin.sym} 1320 -150 0 1 {name=l108 sig_type=std_logic lab=ib}
N 1320 -200 1350 -200 {lab=vdd}
C {lab_pin.sym} 1350 -200 0 1 {name=l110 sig_type=std_logic lab=vdd}
T {copy of the M3 stack, 4 nA} 1240 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNDT l=3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 300 -50 300 {lab=mirror_gate}
C {lab_pin.sym} -50 300 0 0 {name=l114 sig_type=std_logic lab=mirror_gate}
N 20 270 20 250 {lab=mirror_gate}
C {lab_pin.sym} 20 250 0 1 {name=l116 sig_type=std_logic lab=mirror_gate}
N 20 330 20 350 {lab=sink_d}
C {lab_pin.sym} 20 350 0 1 {name=l118 sig_type=std_logic lab=sink_d}
N 20 300 50 300 {lab=vss}
C {lab_pin.sym} 50 300 0 1 {name=l120 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 460 0 0 {name=MNDB1 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 460 -50 460 {lab=mirror_gate}
C {lab_pin.sym} -50 460 0 0 {name=l123 sig_type=std_logic lab=mirror_gate}
N 20 430 20 410 {lab=sink_d}
C {lab_pin.sym} 20 410 0 1 {name=l125 sig_type=std_logic lab=sink_d}
N 20 490 20 510 {lab=sink_d_1}
C {lab_pin.sym} 20 510 0 1 {name=l127 sig_type=std_logic lab=sink_d_1}
N 20 460 50 460 {lab=vss}
C {lab_pin.sym} 50 460 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MNDB2 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 620 -50 620 {lab=mirror_gate}
C {lab_pin.sym} -50 620 0 0 {name=l132 sig_type=std_logic lab=mirror_gate}
N 20 590 20 570 {lab=sink_d_1}
C {lab_pin.sym} 20 570 0 1 {name=l134 sig_type=std_logic lab=sink_d_1}
N 20 650 20 670 {lab=sink_d_2}
C {lab_pin.sym} 20 670 0 1 {name=l136 sig_type=std_logic lab=sink_d_2}
N 20 620 50 620 {lab=vss}
C {lab_pin.sym} 50 620 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=MNDB3 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 780 -50 780 {lab=mirror_gate}
C {lab_pin.sym} -50 780 0 0 {name=l141 sig_type=std_logic lab=mirror_gate}
N 20 750 20 730 {lab=sink_d_2}
C {lab_pin.sym} 20 730 0 1 {name=l143 sig_type=std_logic lab=sink_d_2}
N 20 810 20 830 {lab=sink_d_3}
C {lab_pin.sym} 20 830 0 1 {name=l145 sig_type=std_logic lab=sink_d_3}
N 20 780 50 780 {lab=vss}
C {lab_pin.sym} 50 780 0 1 {name=l147 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 940 0 0 {name=MNDB4 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -20 940 -50 940 {lab=mirror_gate}
C {lab_pin.sym} -50 940 0 0 {name=l150 sig_type=std_logic lab=mirror_gate}
N 20 910 20 890 {lab=sink_d_3}
C {lab_pin.sym} 20 890 0 1 {name=l152 sig_type=std_logic lab=sink_d_3}
N 20 970 20 990 {lab=vss}
C {lab_pin.sym} 20 990 0 1 {name=l154 sig_type=std_logic lab=vss}
N 20 940 50 940 {lab=vss}
C {lab_pin.sym} 50 940 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=MNAT l=3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 300 150 300 {lab=mirror_gate}
C {lab_pin.sym} 150 300 0 0 {name=l159 sig_type=std_logic lab=mirror_gate}
N 220 270 220 250 {lab=scm_gate}
C {lab_pin.sym} 220 250 0 1 {name=l161 sig_type=std_logic lab=scm_gate}
N 220 330 220 350 {lab=sink_a}
C {lab_pin.sym} 220 350 0 1 {name=l163 sig_type=std_logic lab=sink_a}
N 220 300 250 300 {lab=vss}
C {lab_pin.sym} 250 300 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 460 0 0 {name=MNAB1 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 460 150 460 {lab=mirror_gate}
C {lab_pin.sym} 150 460 0 0 {name=l168 sig_type=std_logic lab=mirror_gate}
N 220 430 220 410 {lab=sink_a}
C {lab_pin.sym} 220 410 0 1 {name=l170 sig_type=std_logic lab=sink_a}
N 220 490 220 510 {lab=sink_a_1}
C {lab_pin.sym} 220 510 0 1 {name=l172 sig_type=std_logic lab=sink_a_1}
N 220 460 250 460 {lab=vss}
C {lab_pin.sym} 250 460 0 1 {name=l174 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=MNAB2 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 620 150 620 {lab=mirror_gate}
C {lab_pin.sym} 150 620 0 0 {name=l177 sig_type=std_logic lab=mirror_gate}
N 220 590 220 570 {lab=sink_a_1}
C {lab_pin.sym} 220 570 0 1 {name=l179 sig_type=std_logic lab=sink_a_1}
N 220 650 220 670 {lab=sink_a_2}
C {lab_pin.sym} 220 670 0 1 {name=l181 sig_type=std_logic lab=sink_a_2}
N 220 620 250 620 {lab=vss}
C {lab_pin.sym} 250 620 0 1 {name=l183 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 780 0 0 {name=MNAB3 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 780 150 780 {lab=mirror_gate}
C {lab_pin.sym} 150 780 0 0 {name=l186 sig_type=std_logic lab=mirror_gate}
N 220 750 220 730 {lab=sink_a_2}
C {lab_pin.sym} 220 730 0 1 {name=l188 sig_type=std_logic lab=sink_a_2}
N 220 810 220 830 {lab=sink_a_3}
C {lab_pin.sym} 220 830 0 1 {name=l190 sig_type=std_logic lab=sink_a_3}
N 220 780 250 780 {lab=vss}
C {lab_pin.sym} 250 780 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 940 0 0 {name=MNAB4 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 180 940 150 940 {lab=mirror_gate}
C {lab_pin.sym} 150 940 0 0 {name=l195 sig_type=std_logic lab=mirror_gate}
N 220 910 220 890 {lab=sink_a_3}
C {lab_pin.sym} 220 890 0 1 {name=l197 sig_type=std_logic lab=sink_a_3}
N 220 970 220 990 {lab=vss}
C {lab_pin.sym} 220 990 0 1 {name=l199 sig_type=std_logic lab=vss}
N 220 940 250 940 {lab=vss}
C {lab_pin.sym} 250 940 0 1 {name=l201 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=MNBT l=3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 300 350 300 {lab=mirror_gate}
C {lab_pin.sym} 350 300 0 0 {name=l204 sig_type=std_logic lab=mirror_gate}
N 420 270 420 250 {lab=pair_gate}
C {lab_pin.sym} 420 250 0 1 {name=l206 sig_type=std_logic lab=pair_gate}
N 420 330 420 350 {lab=sink_b}
C {lab_pin.sym} 420 350 0 1 {name=l208 sig_type=std_logic lab=sink_b}
N 420 300 450 300 {lab=vss}
C {lab_pin.sym} 450 300 0 1 {name=l210 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 460 0 0 {name=MNBB1 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 460 350 460 {lab=mirror_gate}
C {lab_pin.sym} 350 460 0 0 {name=l213 sig_type=std_logic lab=mirror_gate}
N 420 430 420 410 {lab=sink_b}
C {lab_pin.sym} 420 410 0 1 {name=l215 sig_type=std_logic lab=sink_b}
N 420 490 420 510 {lab=sink_b_1}
C {lab_pin.sym} 420 510 0 1 {name=l217 sig_type=std_logic lab=sink_b_1}
N 420 460 450 460 {lab=vss}
C {lab_pin.sym} 450 460 0 1 {name=l219 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=MNBB2 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 620 350 620 {lab=mirror_gate}
C {lab_pin.sym} 350 620 0 0 {name=l222 sig_type=std_logic lab=mirror_gate}
N 420 590 420 570 {lab=sink_b_1}
C {lab_pin.sym} 420 570 0 1 {name=l224 sig_type=std_logic lab=sink_b_1}
N 420 650 420 670 {lab=sink_b_2}
C {lab_pin.sym} 420 670 0 1 {name=l226 sig_type=std_logic lab=sink_b_2}
N 420 620 450 620 {lab=vss}
C {lab_pin.sym} 450 620 0 1 {name=l228 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=MNBB3 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 780 350 780 {lab=mirror_gate}
C {lab_pin.sym} 350 780 0 0 {name=l231 sig_type=std_logic lab=mirror_gate}
N 420 750 420 730 {lab=sink_b_2}
C {lab_pin.sym} 420 730 0 1 {name=l233 sig_type=std_logic lab=sink_b_2}
N 420 810 420 830 {lab=sink_b_3}
C {lab_pin.sym} 420 830 0 1 {name=l235 sig_type=std_logic lab=sink_b_3}
N 420 780 450 780 {lab=vss}
C {lab_pin.sym} 450 780 0 1 {name=l237 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 940 0 0 {name=MNBB4 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 380 940 350 940 {lab=mirror_gate}
C {lab_pin.sym} 350 940 0 0 {name=l240 sig_type=std_logic lab=mirror_gate}
N 420 910 420 890 {lab=sink_b_3}
C {lab_pin.sym} 420 890 0 1 {name=l242 sig_type=std_logic lab=sink_b_3}
N 420 970 420 990 {lab=vss}
C {lab_pin.sym} 420 990 0 1 {name=l244 sig_type=std_logic lab=vss}
N 420 940 450 940 {lab=vss}
C {lab_pin.sym} 450 940 0 1 {name=l246 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNCT l=3u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 300 550 300 {lab=mirror_gate}
C {lab_pin.sym} 550 300 0 0 {name=l249 sig_type=std_logic lab=mirror_gate}
N 620 270 620 250 {lab=pair_gate}
C {lab_pin.sym} 620 250 0 1 {name=l251 sig_type=std_logic lab=pair_gate}
N 620 330 620 350 {lab=sink_c}
C {lab_pin.sym} 620 350 0 1 {name=l253 sig_type=std_logic lab=sink_c}
N 620 300 650 300 {lab=vss}
C {lab_pin.sym} 650 300 0 1 {name=l255 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 460 0 0 {name=MNCB1 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 460 550 460 {lab=mirror_gate}
C {lab_pin.sym} 550 460 0 0 {name=l258 sig_type=std_logic lab=mirror_gate}
N 620 430 620 410 {lab=sink_c}
C {lab_pin.sym} 620 410 0 1 {name=l260 sig_type=std_logic lab=sink_c}
N 620 490 620 510 {lab=sink_c_1}
C {lab_pin.sym} 620 510 0 1 {name=l262 sig_type=std_logic lab=sink_c_1}
N 620 460 650 460 {lab=vss}
C {lab_pin.sym} 650 460 0 1 {name=l264 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 620 0 0 {name=MNCB2 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 620 550 620 {lab=mirror_gate}
C {lab_pin.sym} 550 620 0 0 {name=l267 sig_type=std_logic lab=mirror_gate}
N 620 590 620 570 {lab=sink_c_1}
C {lab_pin.sym} 620 570 0 1 {name=l269 sig_type=std_logic lab=sink_c_1}
N 620 650 620 670 {lab=sink_c_2}
C {lab_pin.sym} 620 670 0 1 {name=l271 sig_type=std_logic lab=sink_c_2}
N 620 620 650 620 {lab=vss}
C {lab_pin.sym} 650 620 0 1 {name=l273 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=MNCB3 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 780 550 780 {lab=mirror_gate}
C {lab_pin.sym} 550 780 0 0 {name=l276 sig_type=std_logic lab=mirror_gate}
N 620 750 620 730 {lab=sink_c_2}
C {lab_pin.sym} 620 730 0 1 {name=l278 sig_type=std_logic lab=sink_c_2}
N 620 810 620 830 {lab=sink_c_3}
C {lab_pin.sym} 620 830 0 1 {name=l280 sig_type=std_logic lab=sink_c_3}
N 620 780 650 780 {lab=vss}
C {lab_pin.sym} 650 780 0 1 {name=l282 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 940 0 0 {name=MNCB4 l=20u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 580 940 550 940 {lab=mirror_gate}
C {lab_pin.sym} 550 940 0 0 {name=l285 sig_type=std_logic lab=mirror_gate}
N 620 910 620 890 {lab=sink_c_3}
C {lab_pin.sym} 620 890 0 1 {name=l287 sig_type=std_logic lab=sink_c_3}
N 620 970 620 990 {lab=vss}
C {lab_pin.sym} 620 990 0 1 {name=l289 sig_type=std_logic lab=vss}
N 620 940 650 940 {lab=vss}
C {lab_pin.sym} 650 940 0 1 {name=l291 sig_type=std_logic lab=vss}
T {4 x 20u in series keeps the diode above 4 kT/q at ff 70 C} -60 1100 0 0 0.2 0.2 {}
T {no single 80u unit: its channel charge lifts sink_x past vdd at power-up} -60 1120 0 0 0.2 0.2 {}
T {3u top device shields the series units from its drain} -60 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MS2 l=4u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 980 200 950 200 {lab=pair_gate}
C {lab_pin.sym} 950 200 0 0 {name=l297 sig_type=std_logic lab=pair_gate}
N 1020 170 1020 150 {lab=vdd}
C {lab_pin.sym} 1020 150 0 1 {name=l299 sig_type=std_logic lab=vdd}
N 1020 230 1020 250 {lab=sense}
C {lab_pin.sym} 1020 250 0 1 {name=l301 sig_type=std_logic lab=sense}
N 1020 200 1050 200 {lab=vdd}
C {lab_pin.sym} 1050 200 0 1 {name=l303 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 360 0 0 {name=MS3 l=10u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 980 360 950 360 {lab=vss}
C {lab_pin.sym} 950 360 0 0 {name=l306 sig_type=std_logic lab=vss}
N 1020 330 1020 310 {lab=sense}
C {lab_pin.sym} 1020 310 0 1 {name=l308 sig_type=std_logic lab=sense}
N 1020 390 1020 410 {lab=vss}
C {lab_pin.sym} 1020 410 0 1 {name=l310 sig_type=std_logic lab=vss}
N 1020 360 1050 360 {lab=vss}
C {lab_pin.sym} 1050 360 0 1 {name=l312 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 200 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1230 200 1200 200 {lab=sense}
C {lab_pin.sym} 1200 200 0 0 {name=l315 sig_type=std_logic lab=sense}
N 1270 170 1270 150 {lab=vdd}
C {lab_pin.sym} 1270 150 0 1 {name=l317 sig_type=std_logic lab=vdd}
N 1270 230 1270 250 {lab=mirror_gate}
C {lab_pin.sym} 1270 250 0 1 {name=l319 sig_type=std_logic lab=mirror_gate}
N 1270 200 1300 200 {lab=vdd}
C {lab_pin.sym} 1300 200 0 1 {name=l321 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 420 0 0 {name=MS4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1230 420 1200 420 {lab=sense}
C {lab_pin.sym} 1200 420 0 0 {name=l324 sig_type=std_logic lab=sense}
N 1270 390 1270 370 {lab=vss}
C {lab_pin.sym} 1270 370 0 1 {name=l326 sig_type=std_logic lab=vss}
N 1270 450 1270 470 {lab=vss}
C {lab_pin.sym} 1270 470 0 1 {name=l328 sig_type=std_logic lab=vss}
N 1270 420 1300 420 {lab=vss}
C {lab_pin.sym} 1300 420 0 1 {name=l330 sig_type=std_logic lab=vss}
T {MS3 L=10u, leakage pull-down only} 940 500 0 0 0.2 0.2 {}
T {MS1 W=0.15u L=10u limits the kick} 940 520 0 0 0.2 0.2 {}
T {MS4 in accumulation holds sense low during the ramp} 940 540 0 0 0.2 0.2 {}
T {with little gate leakage} 940 560 0 0 0.2 0.2 {}
