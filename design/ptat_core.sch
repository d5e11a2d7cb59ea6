v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PTAT core} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=RE}
C {opin.sym} -400 -340 0 0 {name=p4 lab=IREF}
T {PMOS mirror with cascodes} 0 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MP1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=D1}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {0.2 V overdrive at 10 uA, long for matching} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MP2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l6 lab=PG}
C {lab_pin.sym} 220 -270 0 1 {name=l7 lab=D2}
C {lab_pin.sym} 220 -300 0 1 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -300 0 0 {name=MP3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -330 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -300 0 0 {name=l10 lab=PG}
C {lab_pin.sym} 420 -270 0 1 {name=l11 lab=D3}
C {lab_pin.sym} 420 -300 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MC1 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=D1}
C {lab_pin.sym} -20 -100 0 0 {name=l14 lab=PC}
C {lab_pin.sym} 20 -70 0 1 {name=l15 lab=A}
C {lab_pin.sym} 20 -100 0 1 {name=l16 lab=VDD}
T {cascodes hold every mirror drain equal} -60 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -100 0 0 {name=MC2 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l17 lab=D2}
C {lab_pin.sym} 180 -100 0 0 {name=l18 lab=PC}
C {lab_pin.sym} 220 -70 0 1 {name=l19 lab=PG}
C {lab_pin.sym} 220 -100 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MC3 l=2u w=20u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 1 {name=l21 lab=D3}
C {lab_pin.sym} 380 -100 0 0 {name=l22 lab=PC}
C {lab_pin.sym} 420 -70 0 1 {name=l23 lab=IREF}
C {lab_pin.sym} 420 -100 0 1 {name=l24 lab=VDD}
T {IREF output leg} 340 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -100 0 0 {name=RC w=1u l=150u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 600 -130 0 1 {name=l25 lab=PG}
C {lab_pin.sym} 600 -70 0 1 {name=l26 lab=PC}
T {39 k, cascode gate 0.39 V below PG} 540 -55 0 0 0.2 0.2 {}
T {Collector cascodes} 0 80 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MN1 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l27 lab=A}
C {lab_pin.sym} -20 200 0 0 {name=l28 lab=A}
C {lab_pin.sym} 20 230 0 1 {name=l29 lab=B}
C {lab_pin.sym} 20 200 0 1 {name=l30 lab=VSS}
T {diode, sets the cascode gate} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN2 l=2u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l31 lab=PC}
C {lab_pin.sym} 180 200 0 0 {name=l32 lab=A}
C {lab_pin.sym} 220 230 0 1 {name=l33 lab=C2}
C {lab_pin.sym} 220 200 0 1 {name=l34 lab=VSS}
T {equal to MN1, so VCB of Q2 is near 0} 140 245 0 0 0.2 0.2 {}
T {Delta-Vbe pair, 4 : 32} 0 380 0 0 0.25 0.25 {}
C {sg13g2_pr/npn13G2.sym} 0 500 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 470 0 1 {name=l35 lab=B}
C {lab_pin.sym} -20 500 0 0 {name=l36 lab=B}
C {lab_pin.sym} 20 530 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l38 lab=VSS}
T {unit of the 4} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 500 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 470 0 1 {name=l39 lab=B}
C {lab_pin.sym} 180 500 0 0 {name=l40 lab=B}
C {lab_pin.sym} 220 530 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 500 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 470 0 1 {name=l43 lab=B}
C {lab_pin.sym} 380 500 0 0 {name=l44 lab=B}
C {lab_pin.sym} 420 530 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 420 500 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 500 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 470 0 1 {name=l47 lab=B}
C {lab_pin.sym} 580 500 0 0 {name=l48 lab=B}
C {lab_pin.sym} 620 530 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 620 500 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 700 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 670 0 1 {name=l51 lab=C2}
C {lab_pin.sym} -20 700 0 0 {name=l52 lab=B}
C {lab_pin.sym} 20 730 0 1 {name=l53 lab=RE}
C {lab_pin.sym} 20 700 0 1 {name=l54 lab=VSS}
T {unit of the 32} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 200 700 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 670 0 1 {name=l55 lab=C2}
C {lab_pin.sym} 180 700 0 0 {name=l56 lab=B}
C {lab_pin.sym} 220 730 0 1 {name=l57 lab=RE}
C {lab_pin.sym} 220 700 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 700 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 670 0 1 {name=l59 lab=C2}
C {lab_pin.sym} 380 700 0 0 {name=l60 lab=B}
C {lab_pin.sym} 420 730 0 1 {name=l61 lab=RE}
C {lab_pin.sym} 420 700 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 700 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 670 0 1 {name=l63 lab=C2}
C {lab_pin.sym} 580 700 0 0 {name=l64 lab=B}
C {lab_pin.sym} 620 730 0 1 {name=l65 lab=RE}
C {lab_pin.sym} 620 700 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 700 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 670 0 1 {name=l67 lab=C2}
C {lab_pin.sym} 780 700 0 0 {name=l68 lab=B}
C {lab_pin.sym} 820 730 0 1 {name=l69 lab=RE}
C {lab_pin.sym} 820 700 0 1 {name=l70 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 700 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 670 0 1 {name=l71 lab=C2}
C {lab_pin.sym} 980 700 0 0 {name=l72 lab=B}
C {lab_pin.sym} 1020 730 0 1 {name=l73 lab=RE}
C {lab_pin.sym} 1020 700 0 1 {name=l74 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 700 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 670 0 1 {name=l75 lab=C2}
C {lab_pin.sym} 1180 700 0 0 {name=l76 lab=B}
C {lab_pin.sym} 1220 730 0 1 {name=l77 lab=RE}
C {lab_pin.sym} 1220 700 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 700 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 670 0 1 {name=l79 lab=C2}
C {lab_pin.sym} 1380 700 0 0 {name=l80 lab=B}
C {lab_pin.sym} 1420 730 0 1 {name=l81 lab=RE}
C {lab_pin.sym} 1420 700 0 1 {name=l82 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 870 0 1 {name=l83 lab=C2}
C {lab_pin.sym} -20 900 0 0 {name=l84 lab=B}
C {lab_pin.sym} 20 930 0 1 {name=l85 lab=RE}
C {lab_pin.sym} 20 900 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 900 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 870 0 1 {name=l87 lab=C2}
C {lab_pin.sym} 180 900 0 0 {name=l88 lab=B}
C {lab_pin.sym} 220 930 0 1 {name=l89 lab=RE}
C {lab_pin.sym} 220 900 0 1 {name=l90 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 900 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 870 0 1 {name=l91 lab=C2}
C {lab_pin.sym} 380 900 0 0 {name=l92 lab=B}
C {lab_pin.sym} 420 930 0 1 {name=l93 lab=RE}
C {lab_pin.sym} 420 900 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Q2_12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 870 0 1 {name=l95 lab=C2}
C {lab_pin.sym} 580 900 0 0 {name=l96 lab=B}
C {lab_pin.sym} 620 930 0 1 {name=l97 lab=RE}
C {lab_pin.sym} 620 900 0 1 {name=l98 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 900 0 0 {name=Q2_13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 870 0 1 {name=l99 lab=C2}
C {lab_pin.sym} 780 900 0 0 {name=l100 lab=B}
C {lab_pin.sym} 820 930 0 1 {name=l101 lab=RE}
C {lab_pin.sym} 820 900 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 900 0 0 {name=Q2_14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 870 0 1 {name=l103 lab=C2}
C {lab_pin.sym} 980 900 0 0 {name=l104 lab=B}
C {lab_pin.sym} 1020 930 0 1 {name=l105 lab=RE}
C {lab_pin.sym} 1020 900 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Q2_15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 870 0 1 {name=l107 lab=C2}
C {lab_pin.sym} 1180 900 0 0 {name=l108 lab=B}
C {lab_pin.sym} 1220 930 0 1 {name=l109 lab=RE}
C {lab_pin.sym} 1220 900 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 900 0 0 {name=Q2_16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 870 0 1 {name=l111 lab=C2}
C {lab_pin.sym} 1380 900 0 0 {name=l112 lab=B}
C {lab_pin.sym} 1420 930 0 1 {name=l113 lab=RE}
C {lab_pin.sym} 1420 900 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1100 0 0 {name=Q2_17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1070 0 1 {name=l115 lab=C2}
C {lab_pin.sym} -20 1100 0 0 {name=l116 lab=B}
C {lab_pin.sym} 20 1130 0 1 {name=l117 lab=RE}
C {lab_pin.sym} 20 1100 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 1100 0 0 {name=Q2_18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1070 0 1 {name=l119 lab=C2}
C {lab_pin.sym} 180 1100 0 0 {name=l120 lab=B}
C {lab_pin.sym} 220 1130 0 1 {name=l121 lab=RE}
C {lab_pin.sym} 220 1100 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1100 0 0 {name=Q2_19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1070 0 1 {name=l123 lab=C2}
C {lab_pin.sym} 380 1100 0 0 {name=l124 lab=B}
C {lab_pin.sym} 420 1130 0 1 {name=l125 lab=RE}
C {lab_pin.sym} 420 1100 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1100 0 0 {name=Q2_20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1070 0 1 {name=l127 lab=C2}
C {lab_pin.sym} 580 1100 0 0 {name=l128 lab=B}
C {lab_pin.sym} 620 1130 0 1 {name=l129 lab=RE}
C {lab_pin.sym} 620 1100 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1100 0 0 {name=Q2_21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1070 0 1 {name=l131 lab=C2}
C {lab_pin.sym} 780 1100 0 0 {name=l132 lab=B}
C {lab_pin.sym} 820 1130 0 1 {name=l133 lab=RE}
C {lab_pin.sym} 820 1100 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 1100 0 0 {name=Q2_22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1070 0 1 {name=l135 lab=C2}
C {lab_pin.sym} 980 1100 0 0 {name=l136 lab=B}
C {lab_pin.sym} 1020 1130 0 1 {name=l137 lab=RE}
C {lab_pin.sym} 1020 1100 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1100 0 0 {name=Q2_23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1070 0 1 {name=l139 lab=C2}
C {lab_pin.sym} 1180 1100 0 0 {name=l140 lab=B}
C {lab_pin.sym} 1220 1130 0 1 {name=l141 lab=RE}
C {lab_pin.sym} 1220 1100 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 1100 0 0 {name=Q2_24 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1070 0 1 {name=l143 lab=C2}
C {lab_pin.sym} 1380 1100 0 0 {name=l144 lab=B}
C {lab_pin.sym} 1420 1130 0 1 {name=l145 lab=RE}
C {lab_pin.sym} 1420 1100 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1300 0 0 {name=Q2_25 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1270 0 1 {name=l147 lab=C2}
C {lab_pin.sym} -20 1300 0 0 {name=l148 lab=B}
C {lab_pin.sym} 20 1330 0 1 {name=l149 lab=RE}
C {lab_pin.sym} 20 1300 0 1 {name=l150 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 200 1300 0 0 {name=Q2_26 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 1270 0 1 {name=l151 lab=C2}
C {lab_pin.sym} 180 1300 0 0 {name=l152 lab=B}
C {lab_pin.sym} 220 1330 0 1 {name=l153 lab=RE}
C {lab_pin.sym} 220 1300 0 1 {name=l154 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1300 0 0 {name=Q2_27 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1270 0 1 {name=l155 lab=C2}
C {lab_pin.sym} 380 1300 0 0 {name=l156 lab=B}
C {lab_pin.sym} 420 1330 0 1 {name=l157 lab=RE}
C {lab_pin.sym} 420 1300 0 1 {name=l158 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 600 1300 0 0 {name=Q2_28 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 1270 0 1 {name=l159 lab=C2}
C {lab_pin.sym} 580 1300 0 0 {name=l160 lab=B}
C {lab_pin.sym} 620 1330 0 1 {name=l161 lab=RE}
C {lab_pin.sym} 620 1300 0 1 {name=l162 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1300 0 0 {name=Q2_29 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1270 0 1 {name=l163 lab=C2}
C {lab_pin.sym} 780 1300 0 0 {name=l164 lab=B}
C {lab_pin.sym} 820 1330 0 1 {name=l165 lab=RE}
C {lab_pin.sym} 820 1300 0 1 {name=l166 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1000 1300 0 0 {name=Q2_30 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 1270 0 1 {name=l167 lab=C2}
C {lab_pin.sym} 980 1300 0 0 {name=l168 lab=B}
C {lab_pin.sym} 1020 1330 0 1 {name=l169 lab=RE}
C {lab_pin.sym} 1020 1300 0 1 {name=l170 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1300 0 0 {name=Q2_31 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1270 0 1 {name=l171 lab=C2}
C {lab_pin.sym} 1180 1300 0 0 {name=l172 lab=B}
C {lab_pin.sym} 1220 1330 0 1 {name=l173 lab=RE}
C {lab_pin.sym} 1220 1300 0 1 {name=l174 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1400 1300 0 0 {name=Q2_32 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 1270 0 1 {name=l175 lab=C2}
C {lab_pin.sym} 1380 1300 0 0 {name=l176 lab=B}
C {lab_pin.sym} 1420 1330 0 1 {name=l177 lab=RE}
C {lab_pin.sym} 1420 1300 0 1 {name=l178 lab=VSS}
T {Start-up} 1000 -420 0 0 0.25 0.25 {}
T {MST pulls PG down while A is low, because zero current
is otherwise a DC solution. MSD releases it once the core runs.} 1000 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MSU l=80u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l179 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 1020 -270 0 1 {name=l181 lab=START}
C {lab_pin.sym} 1020 -300 0 1 {name=l182 lab=VDD}
T {weak pull-up, below 1 uA} 940 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -100 0 0 {name=MSD l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 1 {name=l183 lab=START}
C {lab_pin.sym} 980 -100 0 0 {name=l184 lab=A}
C {lab_pin.sym} 1020 -70 0 1 {name=l185 lab=N3}
C {lab_pin.sym} 1020 -100 0 1 {name=l186 lab=VSS}
T {on once the core runs} 940 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -100 0 0 {name=MST l=10u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l187 lab=PG}
C {lab_pin.sym} 1180 -100 0 0 {name=l188 lab=START}
C {lab_pin.sym} 1220 -70 0 1 {name=l189 lab=N3}
C {lab_pin.sym} 1220 -100 0 1 {name=l190 lab=VSS}
T {pulls PG while the core is off, long to limit the kick} 1140 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 170 0 1 {name=l191 lab=N3}
C {lab_pin.sym} 980 200 0 0 {name=l192 lab=N3}
C {lab_pin.sym} 1020 230 0 1 {name=l193 lab=VSS}
C {lab_pin.sym} 1020 200 0 1 {name=l194 lab=VSS}
T {lifts N3 one Vbe, so MST is off at 0 V gate drive} 940 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MSC l=40u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -130 0 1 {name=l195 lab=START}
C {lab_pin.sym} 1380 -100 0 0 {name=l196 lab=START}
C {lab_pin.sym} 1420 -70 0 1 {name=l197 lab=N3}
C {lab_pin.sym} 1420 -100 0 1 {name=l198 lab=VSS}
T {Holds START one Vgs above N3, so MST mirrors four times the pull-up current. Without it START reaches 3 V when the core starts late in a fast ramp at -40 C, and IREF overshoots 41%.} 1340 -55 0 0 0.2 0.2 {}
