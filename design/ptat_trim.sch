v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {PTAT trim resistor} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -360 0 0 {name=p3 lab=RE}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=TRIM2}
C {ipin.sym} -400 -280 0 0 {name=p7 lab=TRIM3}
C {ipin.sym} -400 -260 0 0 {name=p8 lab=TRIM4}
T {Binary conductance legs of 43 k units} 0 -420 0 0 0.25 0.25 {}
T {Each code adds 1/64 of the code 16 conductance, so the current is linear in the code.} 0 -480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RBASE_1 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=RE}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=NBASE}
T {always on, 3/4 of the code 16 conductance} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RBASE_2 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l3 lab=RE}
C {lab_pin.sym} 0 -70 0 1 {name=l4 lab=NBASE}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RBASE_3 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 70 0 1 {name=l5 lab=RE}
C {lab_pin.sym} 0 130 0 1 {name=l6 lab=NBASE}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=RBASE_4 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l7 lab=RE}
C {lab_pin.sym} 0 330 0 1 {name=l8 lab=NBASE}
C {sg13g2_pr/rppd.sym} 0 500 0 0 {name=RBASE_5 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 470 0 1 {name=l9 lab=RE}
C {lab_pin.sym} 0 530 0 1 {name=l10 lab=NBASE}
C {sg13g2_pr/rppd.sym} 0 700 0 0 {name=RBASE_6 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l11 lab=RE}
C {lab_pin.sym} 0 730 0 1 {name=l12 lab=NBASE}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 960 0 0 {name=MSBASE l=0.45u w=0.875u ng=1 m=48 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l13 lab=NBASE}
C {lab_pin.sym} -20 960 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 20 990 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 960 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=RBIT4_1 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l17 lab=RE}
C {lab_pin.sym} 400 -270 0 1 {name=l18 lab=NBIT4}
T {16 steps} 340 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RBIT4_2 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l19 lab=RE}
C {lab_pin.sym} 400 -70 0 1 {name=l20 lab=NBIT4}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 160 0 0 {name=MSBIT4 l=0.45u w=0.875u ng=1 m=16 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=l21 lab=NBIT4}
C {lab_pin.sym} 380 160 0 0 {name=l22 lab=G4}
C {lab_pin.sym} 420 190 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 160 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=RBIT3_1 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l25 lab=RE}
C {lab_pin.sym} 800 -270 0 1 {name=l26 lab=NBIT3}
T {8 steps} 740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -40 0 0 {name=MSBIT3 l=0.45u w=0.875u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -70 0 1 {name=l27 lab=NBIT3}
C {lab_pin.sym} 780 -40 0 0 {name=l28 lab=G3}
C {lab_pin.sym} 820 -10 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 820 -40 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RBIT2_1 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 -330 0 1 {name=l31 lab=RE}
C {lab_pin.sym} 1200 -270 0 1 {name=l32 lab=BIT2_1}
T {4 steps} 1140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -100 0 0 {name=RBIT2_2 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l33 lab=BIT2_1}
C {lab_pin.sym} 1200 -70 0 1 {name=l34 lab=NBIT2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 160 0 0 {name=MSBIT2 l=0.45u w=0.875u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 130 0 1 {name=l35 lab=NBIT2}
C {lab_pin.sym} 1180 160 0 0 {name=l36 lab=G2}
C {lab_pin.sym} 1220 190 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1220 160 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/rppd.sym} 1600 -300 0 0 {name=RBIT1_1 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 -330 0 1 {name=l39 lab=RE}
C {lab_pin.sym} 1600 -270 0 1 {name=l40 lab=BIT1_1}
T {2 steps} 1540 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 -100 0 0 {name=RBIT1_2 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 1 {name=l41 lab=BIT1_1}
C {lab_pin.sym} 1600 -70 0 1 {name=l42 lab=BIT1_2}
C {sg13g2_pr/rppd.sym} 1600 100 0 0 {name=RBIT1_3 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 70 0 1 {name=l43 lab=BIT1_2}
C {lab_pin.sym} 1600 130 0 1 {name=l44 lab=BIT1_3}
C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RBIT1_4 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l45 lab=BIT1_3}
C {lab_pin.sym} 1600 330 0 1 {name=l46 lab=NBIT1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 560 0 0 {name=MSBIT1 l=0.45u w=0.875u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 530 0 1 {name=l47 lab=NBIT1}
C {lab_pin.sym} 1580 560 0 0 {name=l48 lab=G1}
C {lab_pin.sym} 1620 590 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1620 560 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=RBIT0_1 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 1 {name=l51 lab=RE}
C {lab_pin.sym} 2000 -270 0 1 {name=l52 lab=BIT0_1}
T {1 step, 1/64 of the code 16 conductance} 1940 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -100 0 0 {name=RBIT0_2 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 1 {name=l53 lab=BIT0_1}
C {lab_pin.sym} 2000 -70 0 1 {name=l54 lab=BIT0_2}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=RBIT0_3 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 70 0 1 {name=l55 lab=BIT0_2}
C {lab_pin.sym} 2000 130 0 1 {name=l56 lab=BIT0_3}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=RBIT0_4 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l57 lab=BIT0_3}
C {lab_pin.sym} 2000 330 0 1 {name=l58 lab=BIT0_4}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=RBIT0_5 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 470 0 1 {name=l59 lab=BIT0_4}
C {lab_pin.sym} 2000 530 0 1 {name=l60 lab=BIT0_5}
C {sg13g2_pr/rppd.sym} 2000 700 0 0 {name=RBIT0_6 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 670 0 1 {name=l61 lab=BIT0_5}
C {lab_pin.sym} 2000 730 0 1 {name=l62 lab=BIT0_6}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RBIT0_7 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 870 0 1 {name=l63 lab=BIT0_6}
C {lab_pin.sym} 2000 930 0 1 {name=l64 lab=BIT0_7}
C {sg13g2_pr/rppd.sym} 2000 1100 0 0 {name=RBIT0_8 w=1u l=170u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 1070 0 1 {name=l65 lab=BIT0_7}
C {lab_pin.sym} 2000 1130 0 1 {name=l66 lab=NBIT0}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 1360 0 0 {name=MSBIT0 l=0.45u w=0.875u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 1330 0 1 {name=l67 lab=NBIT0}
C {lab_pin.sym} 1980 1360 0 0 {name=l68 lab=G0}
C {lab_pin.sym} 2020 1390 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 2020 1360 0 1 {name=l70 lab=VSS}
T {width follows the leg conductance, Ron 0.5 % of the leg} 1940 1405 0 0 0.2 0.2 {}
T {Trim input buffers} 2600 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MBP0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l72 lab=TRIM0}
C {lab_pin.sym} 2620 -270 0 1 {name=l73 lab=TB0}
C {lab_pin.sym} 2620 -300 0 1 {name=l74 lab=VDD}
T {small inverters, static input} 2540 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 -100 0 0 {name=MBN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 -130 0 1 {name=l75 lab=TB0}
C {lab_pin.sym} 2580 -100 0 0 {name=l76 lab=TRIM0}
C {lab_pin.sym} 2620 -70 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 2620 -100 0 1 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -300 0 0 {name=MGP0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 2780 -300 0 0 {name=l80 lab=TB0}
C {lab_pin.sym} 2820 -270 0 1 {name=l81 lab=G0}
C {lab_pin.sym} 2820 -300 0 1 {name=l82 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -100 0 0 {name=MGN0 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -130 0 1 {name=l83 lab=G0}
C {lab_pin.sym} 2780 -100 0 0 {name=l84 lab=TB0}
C {lab_pin.sym} 2820 -70 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 2820 -100 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 100 0 0 {name=MBP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 70 0 1 {name=l87 lab=VDD}
C {lab_pin.sym} 2580 100 0 0 {name=l88 lab=TRIM1}
C {lab_pin.sym} 2620 130 0 1 {name=l89 lab=TB1}
C {lab_pin.sym} 2620 100 0 1 {name=l90 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 300 0 0 {name=MBN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 270 0 1 {name=l91 lab=TB1}
C {lab_pin.sym} 2580 300 0 0 {name=l92 lab=TRIM1}
C {lab_pin.sym} 2620 330 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 2620 300 0 1 {name=l94 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 100 0 0 {name=MGP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 70 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 2780 100 0 0 {name=l96 lab=TB1}
C {lab_pin.sym} 2820 130 0 1 {name=l97 lab=G1}
C {lab_pin.sym} 2820 100 0 1 {name=l98 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 300 0 0 {name=MGN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 270 0 1 {name=l99 lab=G1}
C {lab_pin.sym} 2780 300 0 0 {name=l100 lab=TB1}
C {lab_pin.sym} 2820 330 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2820 300 0 1 {name=l102 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 500 0 0 {name=MBP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 470 0 1 {name=l103 lab=VDD}
C {lab_pin.sym} 2580 500 0 0 {name=l104 lab=TRIM2}
C {lab_pin.sym} 2620 530 0 1 {name=l105 lab=TB2}
C {lab_pin.sym} 2620 500 0 1 {name=l106 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 700 0 0 {name=MBN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 670 0 1 {name=l107 lab=TB2}
C {lab_pin.sym} 2580 700 0 0 {name=l108 lab=TRIM2}
C {lab_pin.sym} 2620 730 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 2620 700 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 500 0 0 {name=MGP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 470 0 1 {name=l111 lab=VDD}
C {lab_pin.sym} 2780 500 0 0 {name=l112 lab=TB2}
C {lab_pin.sym} 2820 530 0 1 {name=l113 lab=G2}
C {lab_pin.sym} 2820 500 0 1 {name=l114 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 700 0 0 {name=MGN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 670 0 1 {name=l115 lab=G2}
C {lab_pin.sym} 2780 700 0 0 {name=l116 lab=TB2}
C {lab_pin.sym} 2820 730 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 2820 700 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 900 0 0 {name=MBP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 870 0 1 {name=l119 lab=VDD}
C {lab_pin.sym} 2580 900 0 0 {name=l120 lab=TRIM3}
C {lab_pin.sym} 2620 930 0 1 {name=l121 lab=TB3}
C {lab_pin.sym} 2620 900 0 1 {name=l122 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1100 0 0 {name=MBN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1070 0 1 {name=l123 lab=TB3}
C {lab_pin.sym} 2580 1100 0 0 {name=l124 lab=TRIM3}
C {lab_pin.sym} 2620 1130 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2620 1100 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 900 0 0 {name=MGP3 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 870 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 2780 900 0 0 {name=l128 lab=TB3}
C {lab_pin.sym} 2820 930 0 1 {name=l129 lab=G3}
C {lab_pin.sym} 2820 900 0 1 {name=l130 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1100 0 0 {name=MGN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1070 0 1 {name=l131 lab=G3}
C {lab_pin.sym} 2780 1100 0 0 {name=l132 lab=TB3}
C {lab_pin.sym} 2820 1130 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2820 1100 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 1300 0 0 {name=MBP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 1270 0 1 {name=l135 lab=VDD}
C {lab_pin.sym} 2580 1300 0 0 {name=l136 lab=TRIM4}
C {lab_pin.sym} 2620 1330 0 1 {name=l137 lab=TB4}
C {lab_pin.sym} 2620 1300 0 1 {name=l138 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 1500 0 0 {name=MBN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2620 1470 0 1 {name=l139 lab=TB4}
C {lab_pin.sym} 2580 1500 0 0 {name=l140 lab=TRIM4}
C {lab_pin.sym} 2620 1530 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 2620 1500 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 1300 0 0 {name=MGP4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 2780 1300 0 0 {name=l144 lab=TB4}
C {lab_pin.sym} 2820 1330 0 1 {name=l145 lab=G4}
C {lab_pin.sym} 2820 1300 0 1 {name=l146 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 1500 0 0 {name=MGN4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 1470 0 1 {name=l147 lab=G4}
C {lab_pin.sym} 2780 1500 0 0 {name=l148 lab=TB4}
C {lab_pin.sym} 2820 1530 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 2820 1500 0 1 {name=l150 lab=VSS}
