v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Base-line follower} -1200 -1100 0 0 0.5 0.5 {}
T {Super source follower. MP1 holds the current of MN1, and MP2 returns any change of it to BL, so the impedance of MN1 alone is divided by the local loop gain} -1200 -1060 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -940 0 0 {name=p3 lab=G}
C {iopin.sym} -1200 -920 0 0 {name=p4 lab=BL}
C {iopin.sym} -1200 -900 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -1200 -880 0 0 {name=p6 lab=MODE}
T {Follower} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -200 0 0 {name=MN1 l=0.45u w=10u ng=1 m=25 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=DN}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VSS}
T {0.2 mA from MP1 in both modes, in weak inversion, with a quarter of the gate load of a 0.5 mA follower on the op-amp} 60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -500 0 0 {name=MN10 l=0.45u w=10u ng=1 m=25 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -530 0 1 {name=l5 lab=D}
C {lab_pin.sym} -20 -500 0 0 {name=l6 lab=CB}
C {lab_pin.sym} 20 -470 0 1 {name=l7 lab=DN}
C {lab_pin.sym} 20 -500 0 1 {name=l8 lab=VSS}
T {Cascode, so D's 0.35 V step between the modes does not move Vgs of MN1 by 10 mV and the servo has nothing to correct after an edge} 60 -550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.45u w=10u ng=1 m=100 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=D}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=BL}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDD}
T {Carries the sink current less MN1's, 0.3 mA in high mode and 0.05 mA in low mode; its gate, about 1 pF, is nearly all of D's capacitance and sets the local loop} 460 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} 820 -170 0 1 {name=l15 lab=D}
C {lab_pin.sym} 820 -200 0 1 {name=l16 lab=VDD}
T {A few uA that hold MP2 off until IBIAS arrives. Without it D floated low on the 1 us ramp at fast, BL rose to 2 V and the units peaked at 2.9 mA} 860 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -500 0 0 {name=MN11 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -530 0 1 {name=l17 lab=CB}
C {lab_pin.sym} 1180 -500 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} 1220 -470 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 -500 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=MP8 l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 1580 -500 0 0 {name=l22 lab=CB}
C {lab_pin.sym} 1620 -470 0 1 {name=l23 lab=CB}
C {lab_pin.sym} 1620 -500 0 1 {name=l24 lab=VDD}
T {Cascode gate about one PMOS Vgs below VDD at 2.5 uA, so MN1 keeps 0.12 V or more across it at code 16, the least at slow, 85 C, 3.0 V. A higher code raises BL and leaves MN1 less} 1200 -600 0 0 0.2 0.2 {}
T {Reference, 10 uA from IBIAS} -40 100 0 0 0.3 0.3 {}
T {Four repeated devices, so the sink and the feed share an average of four mismatch draws} -40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN2_1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l25 lab=IBIAS}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=IBIAS}
C {lab_pin.sym} 20 330 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN2_2 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l29 lab=IBIAS}
C {lab_pin.sym} 180 300 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 220 330 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN2_3 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l33 lab=IBIAS}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=IBIAS}
C {lab_pin.sym} 420 330 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 300 0 0 {name=MN2_4 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 lab=IBIAS}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=IBIAS}
C {lab_pin.sym} 620 330 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 300 0 1 {name=l40 lab=VSS}
T {Feed of MN1} -40 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN4_1 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l41 lab=PBIAS}
C {lab_pin.sym} -20 700 0 0 {name=l42 lab=IBIAS}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MN4_2 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l45 lab=PBIAS}
C {lab_pin.sym} 180 700 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 220 730 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MN4_3 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l49 lab=PBIAS}
C {lab_pin.sym} 380 700 0 0 {name=l50 lab=IBIAS}
C {lab_pin.sym} 420 730 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MN4_4 l=1u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l53 lab=PBIAS}
C {lab_pin.sym} 580 700 0 0 {name=l54 lab=IBIAS}
C {lab_pin.sym} 620 730 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l56 lab=VSS}
T {Copy of the reference, 10 uA} -40 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 700 0 0 {name=MP3_1 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 700 0 0 {name=l58 lab=PBIAS}
C {lab_pin.sym} 1020 730 0 1 {name=l59 lab=PBIAS}
C {lab_pin.sym} 1020 700 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 700 0 0 {name=MP3_2 l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 670 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 700 0 0 {name=l62 lab=PBIAS}
C {lab_pin.sym} 1220 730 0 1 {name=l63 lab=PBIAS}
C {lab_pin.sym} 1220 700 0 1 {name=l64 lab=VDD}
T {PMOS diode, 10 uA} 960 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1000 0 0 {name=MP1_1 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l66 lab=PBIAS}
C {lab_pin.sym} 20 1030 0 1 {name=l67 lab=D}
C {lab_pin.sym} 20 1000 0 1 {name=l68 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1000 0 0 {name=MP1_2 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 180 1000 0 0 {name=l70 lab=PBIAS}
C {lab_pin.sym} 220 1030 0 1 {name=l71 lab=D}
C {lab_pin.sym} 220 1000 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1000 0 0 {name=MP1_3 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 380 1000 0 0 {name=l74 lab=PBIAS}
C {lab_pin.sym} 420 1030 0 1 {name=l75 lab=D}
C {lab_pin.sym} 420 1000 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 1000 0 0 {name=MP1_4 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 580 1000 0 0 {name=l78 lab=PBIAS}
C {lab_pin.sym} 620 1030 0 1 {name=l79 lab=D}
C {lab_pin.sym} 620 1000 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1000 0 0 {name=MP1_5 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 780 1000 0 0 {name=l82 lab=PBIAS}
C {lab_pin.sym} 820 1030 0 1 {name=l83 lab=D}
C {lab_pin.sym} 820 1000 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 1000 0 0 {name=MP1_6 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 980 1000 0 0 {name=l86 lab=PBIAS}
C {lab_pin.sym} 1020 1030 0 1 {name=l87 lab=D}
C {lab_pin.sym} 1020 1000 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1000 0 0 {name=MP1_7 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 970 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 1000 0 0 {name=l90 lab=PBIAS}
C {lab_pin.sym} 1220 1030 0 1 {name=l91 lab=D}
C {lab_pin.sym} 1220 1000 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 1000 0 0 {name=MP1_8 l=1u w=20u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 970 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 1380 1000 0 0 {name=l94 lab=PBIAS}
C {lab_pin.sym} 1420 1030 0 1 {name=l95 lab=D}
C {lab_pin.sym} 1420 1000 0 1 {name=l96 lab=VDD}
T {Eight of 25 uA, 0.2 mA into D whatever MODE is, because a feed that followed MODE would step BL by about 30 mV at each edge} -40 900 0 0 0.2 0.2 {}
T {Sink} -40 1200 0 0 0.3 0.3 {}
T {Fingers of 5 um like the reference, so the ratio holds without a width effect} -40 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1400 0 0 {name=MN3_1 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1370 0 1 {name=l97 lab=BL}
C {lab_pin.sym} -20 1400 0 0 {name=l98 lab=IBIAS}
C {lab_pin.sym} 20 1430 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l100 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1400 0 0 {name=MN3_2 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1370 0 1 {name=l101 lab=BL}
C {lab_pin.sym} 180 1400 0 0 {name=l102 lab=IBIAS}
C {lab_pin.sym} 220 1430 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 220 1400 0 1 {name=l104 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1400 0 0 {name=MN3_3 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1370 0 1 {name=l105 lab=BL}
C {lab_pin.sym} 380 1400 0 0 {name=l106 lab=IBIAS}
C {lab_pin.sym} 420 1430 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1400 0 0 {name=MN3_4 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1370 0 1 {name=l109 lab=BL}
C {lab_pin.sym} 580 1400 0 0 {name=l110 lab=IBIAS}
C {lab_pin.sym} 620 1430 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 620 1400 0 1 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1400 0 0 {name=MN3_5 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1370 0 1 {name=l113 lab=BL}
C {lab_pin.sym} 780 1400 0 0 {name=l114 lab=IBIAS}
C {lab_pin.sym} 820 1430 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 820 1400 0 1 {name=l116 lab=VSS}
T {0.25 mA in both modes, so MP2 keeps 0.05 mA in low mode} -40 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1700 0 0 {name=MN5_1 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l117 lab=SW}
C {lab_pin.sym} -20 1700 0 0 {name=l118 lab=IBIAS}
C {lab_pin.sym} 20 1730 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 20 1700 0 1 {name=l120 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1700 0 0 {name=MN5_2 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1670 0 1 {name=l121 lab=SW}
C {lab_pin.sym} 180 1700 0 0 {name=l122 lab=IBIAS}
C {lab_pin.sym} 220 1730 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 220 1700 0 1 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 1700 0 0 {name=MN5_3 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 1670 0 1 {name=l125 lab=SW}
C {lab_pin.sym} 380 1700 0 0 {name=l126 lab=IBIAS}
C {lab_pin.sym} 420 1730 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 420 1700 0 1 {name=l128 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 1700 0 0 {name=MN5_4 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1670 0 1 {name=l129 lab=SW}
C {lab_pin.sym} 580 1700 0 0 {name=l130 lab=IBIAS}
C {lab_pin.sym} 620 1730 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 620 1700 0 1 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 1700 0 0 {name=MN5_5 l=1u w=100u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 1670 0 1 {name=l133 lab=SW}
C {lab_pin.sym} 780 1700 0 0 {name=l134 lab=IBIAS}
C {lab_pin.sym} 820 1730 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 820 1700 0 1 {name=l136 lab=VSS}
T {0.25 mA more in high mode, through MN6} -40 1760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 1700 0 0 {name=MN6 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1670 0 1 {name=l137 lab=BL}
C {lab_pin.sym} 1180 1700 0 0 {name=l138 lab=HIGH}
C {lab_pin.sym} 1220 1730 0 1 {name=l139 lab=SW}
C {lab_pin.sym} 1220 1700 0 1 {name=l140 lab=VSS}
T {About 20 mV drop at 0.25 mA, so the switched sink stays saturated down to the lowest base line} 1260 1650 0 0 0.2 0.2 {}
T {Decode MODE} 1560 1200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 1300 0 0 {name=MP5 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 1270 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 1580 1300 0 0 {name=l142 lab=MODE}
C {lab_pin.sym} 1620 1330 0 1 {name=l143 lab=MODEB}
C {lab_pin.sym} 1620 1300 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1500 0 0 {name=MN7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l145 lab=MODEB}
C {lab_pin.sym} 1580 1500 0 0 {name=l146 lab=MODE}
C {lab_pin.sym} 1620 1530 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 1620 1500 0 1 {name=l148 lab=VSS}
T {Static inverter on VDD, as in the unit switches} 1560 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1100 0 0 {name=MP7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 2180 1100 0 0 {name=l150 lab=PBIAS}
C {lab_pin.sym} 2220 1130 0 1 {name=l151 lab=PUP}
C {lab_pin.sym} 2220 1100 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 1300 0 0 {name=MP6 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 1270 0 1 {name=l153 lab=PUP}
C {lab_pin.sym} 2180 1300 0 0 {name=l154 lab=MODEB}
C {lab_pin.sym} 2220 1330 0 1 {name=l155 lab=HIGH}
C {lab_pin.sym} 2220 1300 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1500 0 0 {name=MN8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1470 0 1 {name=l157 lab=HIGH}
C {lab_pin.sym} 2180 1500 0 0 {name=l158 lab=MODEB}
C {lab_pin.sym} 2220 1530 0 1 {name=l159 lab=PDN}
C {lab_pin.sym} 2220 1500 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 1700 0 0 {name=MN9 l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 1670 0 1 {name=l161 lab=PDN}
C {lab_pin.sym} 2180 1700 0 0 {name=l162 lab=IBIAS}
C {lab_pin.sym} 2220 1730 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 2220 1700 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2600 1500 0 0 {name=CH w=14u l=14u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2600 1470 0 0 {name=l165 lab=HIGH}
C {lab_pin.sym} 2600 1530 0 0 {name=l166 lab=VSS}
T {About 0.3 uA each way into 0.3 pF, so MN6 opens and closes over a few hundred ns. Switched at once, the sink lifted BL by 55 mV and units 0 and 1 by 72% at the cold fast crossing} 2260 1230 0 0 0.2 0.2 {}
