v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Driver array} -1200 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -1000 0 0 {name=p1 lab=C0}
C {iopin.sym} -1200 -980 0 0 {name=p2 lab=C1}
C {iopin.sym} -1200 -960 0 0 {name=p3 lab=C2}
C {iopin.sym} -1200 -940 0 0 {name=p4 lab=C3}
C {iopin.sym} -1200 -920 0 0 {name=p5 lab=C4}
C {iopin.sym} -1200 -900 0 0 {name=p6 lab=C5}
C {iopin.sym} -1200 -880 0 0 {name=p7 lab=C6}
C {iopin.sym} -1200 -860 0 0 {name=p8 lab=C7}
C {iopin.sym} -1200 -840 0 0 {name=p9 lab=C8}
C {iopin.sym} -1200 -820 0 0 {name=p10 lab=C9}
C {iopin.sym} -1200 -800 0 0 {name=p11 lab=CR}
C {iopin.sym} -1200 -780 0 0 {name=p12 lab=T0}
C {iopin.sym} -1200 -760 0 0 {name=p13 lab=T1}
C {iopin.sym} -1200 -740 0 0 {name=p14 lab=T2}
C {iopin.sym} -1200 -720 0 0 {name=p15 lab=T3}
C {iopin.sym} -1200 -700 0 0 {name=p16 lab=T4}
C {iopin.sym} -1200 -680 0 0 {name=p17 lab=T5}
C {iopin.sym} -1200 -660 0 0 {name=p18 lab=T6}
C {iopin.sym} -1200 -640 0 0 {name=p19 lab=T7}
C {iopin.sym} -1200 -620 0 0 {name=p20 lab=T8}
C {iopin.sym} -1200 -600 0 0 {name=p21 lab=T9}
C {iopin.sym} -1200 -580 0 0 {name=p22 lab=TR}
C {iopin.sym} -1200 -560 0 0 {name=p23 lab=B0}
C {iopin.sym} -1200 -540 0 0 {name=p24 lab=B1}
C {iopin.sym} -1200 -520 0 0 {name=p25 lab=B2}
C {iopin.sym} -1200 -500 0 0 {name=p26 lab=B3}
C {iopin.sym} -1200 -480 0 0 {name=p27 lab=B4}
C {iopin.sym} -1200 -460 0 0 {name=p28 lab=B5}
C {iopin.sym} -1200 -440 0 0 {name=p29 lab=B6}
C {iopin.sym} -1200 -420 0 0 {name=p30 lab=B7}
C {iopin.sym} -1200 -400 0 0 {name=p31 lab=B8}
C {iopin.sym} -1200 -380 0 0 {name=p32 lab=B9}
C {iopin.sym} -1200 -360 0 0 {name=p33 lab=BR}
C {iopin.sym} -1200 -340 0 0 {name=p34 lab=VSS}
T {Each unit is 12 separate instances, so their area draws average} -400 -560 0 0 0.3 0.3 {}
T {Ballast near 68k against beta near 800 cuts the area spread to about a quarter} -400 -520 0 0 0.3 0.3 {}
T {Unit 0} -40 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=R0 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l1 lab=T0}
C {lab_pin.sym} 0 -270 0 0 {name=l2 lab=B0}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q0_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=C0}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=B0}
C {lab_pin.sym} 20 30 0 1 {name=l5 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Q0_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l7 lab=C0}
C {lab_pin.sym} -20 200 0 0 {name=l8 lab=B0}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l10 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=Q0_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 370 0 1 {name=l11 lab=C0}
C {lab_pin.sym} -20 400 0 0 {name=l12 lab=B0}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} 20 400 0 1 {name=l14 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Q0_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 570 0 1 {name=l15 lab=C0}
C {lab_pin.sym} -20 600 0 0 {name=l16 lab=B0}
C {lab_pin.sym} 20 630 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 800 0 0 {name=Q0_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 770 0 1 {name=l19 lab=C0}
C {lab_pin.sym} -20 800 0 0 {name=l20 lab=B0}
C {lab_pin.sym} 20 830 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Q0_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 970 0 1 {name=l23 lab=C0}
C {lab_pin.sym} -20 1000 0 0 {name=l24 lab=B0}
C {lab_pin.sym} 20 1030 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Q0_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 1 {name=l27 lab=C0}
C {lab_pin.sym} -20 1200 0 0 {name=l28 lab=B0}
C {lab_pin.sym} 20 1230 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1400 0 0 {name=Q0_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1370 0 1 {name=l31 lab=C0}
C {lab_pin.sym} -20 1400 0 0 {name=l32 lab=B0}
C {lab_pin.sym} 20 1430 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 20 1400 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1600 0 0 {name=Q0_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1570 0 1 {name=l35 lab=C0}
C {lab_pin.sym} -20 1600 0 0 {name=l36 lab=B0}
C {lab_pin.sym} 20 1630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 20 1600 0 1 {name=l38 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=Q0_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1770 0 1 {name=l39 lab=C0}
C {lab_pin.sym} -20 1800 0 0 {name=l40 lab=B0}
C {lab_pin.sym} 20 1830 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 1800 0 1 {name=l42 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 2000 0 0 {name=Q0_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1970 0 1 {name=l43 lab=C0}
C {lab_pin.sym} -20 2000 0 0 {name=l44 lab=B0}
C {lab_pin.sym} 20 2030 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 0 2200 0 0 {name=Q0_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2170 0 1 {name=l47 lab=C0}
C {lab_pin.sym} -20 2200 0 0 {name=l48 lab=B0}
C {lab_pin.sym} 20 2230 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 20 2200 0 1 {name=l50 lab=VSS}
T {Unit 1} 360 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 400 -300 0 0 {name=R1 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -330 0 0 {name=l51 lab=T1}
C {lab_pin.sym} 400 -270 0 0 {name=l52 lab=B1}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 -30 0 1 {name=l53 lab=C1}
C {lab_pin.sym} 380 0 0 0 {name=l54 lab=B1}
C {lab_pin.sym} 420 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l56 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=Q1_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 170 0 1 {name=l57 lab=C1}
C {lab_pin.sym} 380 200 0 0 {name=l58 lab=B1}
C {lab_pin.sym} 420 230 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 420 200 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 400 0 0 {name=Q1_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 370 0 1 {name=l61 lab=C1}
C {lab_pin.sym} 380 400 0 0 {name=l62 lab=B1}
C {lab_pin.sym} 420 430 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 600 0 0 {name=Q1_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 570 0 1 {name=l65 lab=C1}
C {lab_pin.sym} 380 600 0 0 {name=l66 lab=B1}
C {lab_pin.sym} 420 630 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 420 600 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 800 0 0 {name=Q1_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 770 0 1 {name=l69 lab=C1}
C {lab_pin.sym} 380 800 0 0 {name=l70 lab=B1}
C {lab_pin.sym} 420 830 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1000 0 0 {name=Q1_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 970 0 1 {name=l73 lab=C1}
C {lab_pin.sym} 380 1000 0 0 {name=l74 lab=B1}
C {lab_pin.sym} 420 1030 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=Q1_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 1 {name=l77 lab=C1}
C {lab_pin.sym} 380 1200 0 0 {name=l78 lab=B1}
C {lab_pin.sym} 420 1230 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1400 0 0 {name=Q1_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1370 0 1 {name=l81 lab=C1}
C {lab_pin.sym} 380 1400 0 0 {name=l82 lab=B1}
C {lab_pin.sym} 420 1430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 420 1400 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1600 0 0 {name=Q1_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1570 0 1 {name=l85 lab=C1}
C {lab_pin.sym} 380 1600 0 0 {name=l86 lab=B1}
C {lab_pin.sym} 420 1630 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 420 1600 0 1 {name=l88 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 1800 0 0 {name=Q1_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1770 0 1 {name=l89 lab=C1}
C {lab_pin.sym} 380 1800 0 0 {name=l90 lab=B1}
C {lab_pin.sym} 420 1830 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 420 1800 0 1 {name=l92 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 2000 0 0 {name=Q1_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1970 0 1 {name=l93 lab=C1}
C {lab_pin.sym} 380 2000 0 0 {name=l94 lab=B1}
C {lab_pin.sym} 420 2030 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 2000 0 1 {name=l96 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 400 2200 0 0 {name=Q1_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 2170 0 1 {name=l97 lab=C1}
C {lab_pin.sym} 380 2200 0 0 {name=l98 lab=B1}
C {lab_pin.sym} 420 2230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 420 2200 0 1 {name=l100 lab=VSS}
T {Unit 2} 760 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -300 0 0 {name=R2 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -330 0 0 {name=l101 lab=T2}
C {lab_pin.sym} 800 -270 0 0 {name=l102 lab=B2}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Q2_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=l103 lab=C2}
C {lab_pin.sym} 780 0 0 0 {name=l104 lab=B2}
C {lab_pin.sym} 820 30 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l106 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=Q2_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 170 0 1 {name=l107 lab=C2}
C {lab_pin.sym} 780 200 0 0 {name=l108 lab=B2}
C {lab_pin.sym} 820 230 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 820 200 0 1 {name=l110 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=Q2_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 370 0 1 {name=l111 lab=C2}
C {lab_pin.sym} 780 400 0 0 {name=l112 lab=B2}
C {lab_pin.sym} 820 430 0 1 {name=l113 lab=VSS}
C {lab_pin.sym} 820 400 0 1 {name=l114 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=Q2_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 1 {name=l115 lab=C2}
C {lab_pin.sym} 780 600 0 0 {name=l116 lab=B2}
C {lab_pin.sym} 820 630 0 1 {name=l117 lab=VSS}
C {lab_pin.sym} 820 600 0 1 {name=l118 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=Q2_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 770 0 1 {name=l119 lab=C2}
C {lab_pin.sym} 780 800 0 0 {name=l120 lab=B2}
C {lab_pin.sym} 820 830 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 820 800 0 1 {name=l122 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1000 0 0 {name=Q2_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 970 0 1 {name=l123 lab=C2}
C {lab_pin.sym} 780 1000 0 0 {name=l124 lab=B2}
C {lab_pin.sym} 820 1030 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=l126 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1200 0 0 {name=Q2_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1170 0 1 {name=l127 lab=C2}
C {lab_pin.sym} 780 1200 0 0 {name=l128 lab=B2}
C {lab_pin.sym} 820 1230 0 1 {name=l129 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l130 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1400 0 0 {name=Q2_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1370 0 1 {name=l131 lab=C2}
C {lab_pin.sym} 780 1400 0 0 {name=l132 lab=B2}
C {lab_pin.sym} 820 1430 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 820 1400 0 1 {name=l134 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1600 0 0 {name=Q2_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1570 0 1 {name=l135 lab=C2}
C {lab_pin.sym} 780 1600 0 0 {name=l136 lab=B2}
C {lab_pin.sym} 820 1630 0 1 {name=l137 lab=VSS}
C {lab_pin.sym} 820 1600 0 1 {name=l138 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 1800 0 0 {name=Q2_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1770 0 1 {name=l139 lab=C2}
C {lab_pin.sym} 780 1800 0 0 {name=l140 lab=B2}
C {lab_pin.sym} 820 1830 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 820 1800 0 1 {name=l142 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 2000 0 0 {name=Q2_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 1970 0 1 {name=l143 lab=C2}
C {lab_pin.sym} 780 2000 0 0 {name=l144 lab=B2}
C {lab_pin.sym} 820 2030 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 820 2000 0 1 {name=l146 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 800 2200 0 0 {name=Q2_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 2170 0 1 {name=l147 lab=C2}
C {lab_pin.sym} 780 2200 0 0 {name=l148 lab=B2}
C {lab_pin.sym} 820 2230 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 820 2200 0 1 {name=l150 lab=VSS}
T {Unit 3} 1160 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=R3 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -330 0 0 {name=l151 lab=T3}
C {lab_pin.sym} 1200 -270 0 0 {name=l152 lab=B3}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q3_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l153 lab=C3}
C {lab_pin.sym} 1180 0 0 0 {name=l154 lab=B3}
C {lab_pin.sym} 1220 30 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 1220 0 0 1 {name=l156 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Q3_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=l157 lab=C3}
C {lab_pin.sym} 1180 200 0 0 {name=l158 lab=B3}
C {lab_pin.sym} 1220 230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1220 200 0 1 {name=l160 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Q3_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 1 {name=l161 lab=C3}
C {lab_pin.sym} 1180 400 0 0 {name=l162 lab=B3}
C {lab_pin.sym} 1220 430 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l164 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=Q3_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 1 {name=l165 lab=C3}
C {lab_pin.sym} 1180 600 0 0 {name=l166 lab=B3}
C {lab_pin.sym} 1220 630 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l168 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=Q3_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 770 0 1 {name=l169 lab=C3}
C {lab_pin.sym} 1180 800 0 0 {name=l170 lab=B3}
C {lab_pin.sym} 1220 830 0 1 {name=l171 lab=VSS}
C {lab_pin.sym} 1220 800 0 1 {name=l172 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=Q3_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 970 0 1 {name=l173 lab=C3}
C {lab_pin.sym} 1180 1000 0 0 {name=l174 lab=B3}
C {lab_pin.sym} 1220 1030 0 1 {name=l175 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=l176 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=Q3_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1170 0 1 {name=l177 lab=C3}
C {lab_pin.sym} 1180 1200 0 0 {name=l178 lab=B3}
C {lab_pin.sym} 1220 1230 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l180 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1400 0 0 {name=Q3_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1370 0 1 {name=l181 lab=C3}
C {lab_pin.sym} 1180 1400 0 0 {name=l182 lab=B3}
C {lab_pin.sym} 1220 1430 0 1 {name=l183 lab=VSS}
C {lab_pin.sym} 1220 1400 0 1 {name=l184 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1600 0 0 {name=Q3_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1570 0 1 {name=l185 lab=C3}
C {lab_pin.sym} 1180 1600 0 0 {name=l186 lab=B3}
C {lab_pin.sym} 1220 1630 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1220 1600 0 1 {name=l188 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=Q3_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1770 0 1 {name=l189 lab=C3}
C {lab_pin.sym} 1180 1800 0 0 {name=l190 lab=B3}
C {lab_pin.sym} 1220 1830 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 1220 1800 0 1 {name=l192 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 2000 0 0 {name=Q3_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 1970 0 1 {name=l193 lab=C3}
C {lab_pin.sym} 1180 2000 0 0 {name=l194 lab=B3}
C {lab_pin.sym} 1220 2030 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 1220 2000 0 1 {name=l196 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1200 2200 0 0 {name=Q3_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 2170 0 1 {name=l197 lab=C3}
C {lab_pin.sym} 1180 2200 0 0 {name=l198 lab=B3}
C {lab_pin.sym} 1220 2230 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1220 2200 0 1 {name=l200 lab=VSS}
T {Unit 4} 1560 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1600 -300 0 0 {name=R4 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -330 0 0 {name=l201 lab=T4}
C {lab_pin.sym} 1600 -270 0 0 {name=l202 lab=B4}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=Q4_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 -30 0 1 {name=l203 lab=C4}
C {lab_pin.sym} 1580 0 0 0 {name=l204 lab=B4}
C {lab_pin.sym} 1620 30 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l206 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=Q4_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 170 0 1 {name=l207 lab=C4}
C {lab_pin.sym} 1580 200 0 0 {name=l208 lab=B4}
C {lab_pin.sym} 1620 230 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1620 200 0 1 {name=l210 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=Q4_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 1 {name=l211 lab=C4}
C {lab_pin.sym} 1580 400 0 0 {name=l212 lab=B4}
C {lab_pin.sym} 1620 430 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 1620 400 0 1 {name=l214 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=Q4_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 570 0 1 {name=l215 lab=C4}
C {lab_pin.sym} 1580 600 0 0 {name=l216 lab=B4}
C {lab_pin.sym} 1620 630 0 1 {name=l217 lab=VSS}
C {lab_pin.sym} 1620 600 0 1 {name=l218 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 800 0 0 {name=Q4_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 770 0 1 {name=l219 lab=C4}
C {lab_pin.sym} 1580 800 0 0 {name=l220 lab=B4}
C {lab_pin.sym} 1620 830 0 1 {name=l221 lab=VSS}
C {lab_pin.sym} 1620 800 0 1 {name=l222 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1000 0 0 {name=Q4_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 970 0 1 {name=l223 lab=C4}
C {lab_pin.sym} 1580 1000 0 0 {name=l224 lab=B4}
C {lab_pin.sym} 1620 1030 0 1 {name=l225 lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=l226 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1200 0 0 {name=Q4_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1170 0 1 {name=l227 lab=C4}
C {lab_pin.sym} 1580 1200 0 0 {name=l228 lab=B4}
C {lab_pin.sym} 1620 1230 0 1 {name=l229 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l230 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1400 0 0 {name=Q4_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1370 0 1 {name=l231 lab=C4}
C {lab_pin.sym} 1580 1400 0 0 {name=l232 lab=B4}
C {lab_pin.sym} 1620 1430 0 1 {name=l233 lab=VSS}
C {lab_pin.sym} 1620 1400 0 1 {name=l234 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1600 0 0 {name=Q4_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1570 0 1 {name=l235 lab=C4}
C {lab_pin.sym} 1580 1600 0 0 {name=l236 lab=B4}
C {lab_pin.sym} 1620 1630 0 1 {name=l237 lab=VSS}
C {lab_pin.sym} 1620 1600 0 1 {name=l238 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 1800 0 0 {name=Q4_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1770 0 1 {name=l239 lab=C4}
C {lab_pin.sym} 1580 1800 0 0 {name=l240 lab=B4}
C {lab_pin.sym} 1620 1830 0 1 {name=l241 lab=VSS}
C {lab_pin.sym} 1620 1800 0 1 {name=l242 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 2000 0 0 {name=Q4_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 1970 0 1 {name=l243 lab=C4}
C {lab_pin.sym} 1580 2000 0 0 {name=l244 lab=B4}
C {lab_pin.sym} 1620 2030 0 1 {name=l245 lab=VSS}
C {lab_pin.sym} 1620 2000 0 1 {name=l246 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 1600 2200 0 0 {name=Q4_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 2170 0 1 {name=l247 lab=C4}
C {lab_pin.sym} 1580 2200 0 0 {name=l248 lab=B4}
C {lab_pin.sym} 1620 2230 0 1 {name=l249 lab=VSS}
C {lab_pin.sym} 1620 2200 0 1 {name=l250 lab=VSS}
T {Unit 5} 1960 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=R5 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -330 0 0 {name=l251 lab=T5}
C {lab_pin.sym} 2000 -270 0 0 {name=l252 lab=B5}
C {sg13g2_pr/npn13G2.sym} 2000 0 0 0 {name=Q5_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 -30 0 1 {name=l253 lab=C5}
C {lab_pin.sym} 1980 0 0 0 {name=l254 lab=B5}
C {lab_pin.sym} 2020 30 0 1 {name=l255 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l256 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 200 0 0 {name=Q5_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 170 0 1 {name=l257 lab=C5}
C {lab_pin.sym} 1980 200 0 0 {name=l258 lab=B5}
C {lab_pin.sym} 2020 230 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 2020 200 0 1 {name=l260 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 400 0 0 {name=Q5_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 370 0 1 {name=l261 lab=C5}
C {lab_pin.sym} 1980 400 0 0 {name=l262 lab=B5}
C {lab_pin.sym} 2020 430 0 1 {name=l263 lab=VSS}
C {lab_pin.sym} 2020 400 0 1 {name=l264 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=Q5_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 570 0 1 {name=l265 lab=C5}
C {lab_pin.sym} 1980 600 0 0 {name=l266 lab=B5}
C {lab_pin.sym} 2020 630 0 1 {name=l267 lab=VSS}
C {lab_pin.sym} 2020 600 0 1 {name=l268 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 800 0 0 {name=Q5_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 770 0 1 {name=l269 lab=C5}
C {lab_pin.sym} 1980 800 0 0 {name=l270 lab=B5}
C {lab_pin.sym} 2020 830 0 1 {name=l271 lab=VSS}
C {lab_pin.sym} 2020 800 0 1 {name=l272 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 1000 0 0 {name=Q5_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 970 0 1 {name=l273 lab=C5}
C {lab_pin.sym} 1980 1000 0 0 {name=l274 lab=B5}
C {lab_pin.sym} 2020 1030 0 1 {name=l275 lab=VSS}
C {lab_pin.sym} 2020 1000 0 1 {name=l276 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 1200 0 0 {name=Q5_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1170 0 1 {name=l277 lab=C5}
C {lab_pin.sym} 1980 1200 0 0 {name=l278 lab=B5}
C {lab_pin.sym} 2020 1230 0 1 {name=l279 lab=VSS}
C {lab_pin.sym} 2020 1200 0 1 {name=l280 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 1400 0 0 {name=Q5_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1370 0 1 {name=l281 lab=C5}
C {lab_pin.sym} 1980 1400 0 0 {name=l282 lab=B5}
C {lab_pin.sym} 2020 1430 0 1 {name=l283 lab=VSS}
C {lab_pin.sym} 2020 1400 0 1 {name=l284 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 1600 0 0 {name=Q5_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1570 0 1 {name=l285 lab=C5}
C {lab_pin.sym} 1980 1600 0 0 {name=l286 lab=B5}
C {lab_pin.sym} 2020 1630 0 1 {name=l287 lab=VSS}
C {lab_pin.sym} 2020 1600 0 1 {name=l288 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 1800 0 0 {name=Q5_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1770 0 1 {name=l289 lab=C5}
C {lab_pin.sym} 1980 1800 0 0 {name=l290 lab=B5}
C {lab_pin.sym} 2020 1830 0 1 {name=l291 lab=VSS}
C {lab_pin.sym} 2020 1800 0 1 {name=l292 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 2000 0 0 {name=Q5_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 1970 0 1 {name=l293 lab=C5}
C {lab_pin.sym} 1980 2000 0 0 {name=l294 lab=B5}
C {lab_pin.sym} 2020 2030 0 1 {name=l295 lab=VSS}
C {lab_pin.sym} 2020 2000 0 1 {name=l296 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2000 2200 0 0 {name=Q5_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 2170 0 1 {name=l297 lab=C5}
C {lab_pin.sym} 1980 2200 0 0 {name=l298 lab=B5}
C {lab_pin.sym} 2020 2230 0 1 {name=l299 lab=VSS}
C {lab_pin.sym} 2020 2200 0 1 {name=l300 lab=VSS}
T {Unit 6} 2360 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2400 -300 0 0 {name=R6 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 -330 0 0 {name=l301 lab=T6}
C {lab_pin.sym} 2400 -270 0 0 {name=l302 lab=B6}
C {sg13g2_pr/npn13G2.sym} 2400 0 0 0 {name=Q6_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l303 lab=C6}
C {lab_pin.sym} 2380 0 0 0 {name=l304 lab=B6}
C {lab_pin.sym} 2420 30 0 1 {name=l305 lab=VSS}
C {lab_pin.sym} 2420 0 0 1 {name=l306 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 200 0 0 {name=Q6_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 170 0 1 {name=l307 lab=C6}
C {lab_pin.sym} 2380 200 0 0 {name=l308 lab=B6}
C {lab_pin.sym} 2420 230 0 1 {name=l309 lab=VSS}
C {lab_pin.sym} 2420 200 0 1 {name=l310 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 400 0 0 {name=Q6_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 370 0 1 {name=l311 lab=C6}
C {lab_pin.sym} 2380 400 0 0 {name=l312 lab=B6}
C {lab_pin.sym} 2420 430 0 1 {name=l313 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l314 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 600 0 0 {name=Q6_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 570 0 1 {name=l315 lab=C6}
C {lab_pin.sym} 2380 600 0 0 {name=l316 lab=B6}
C {lab_pin.sym} 2420 630 0 1 {name=l317 lab=VSS}
C {lab_pin.sym} 2420 600 0 1 {name=l318 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 800 0 0 {name=Q6_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 770 0 1 {name=l319 lab=C6}
C {lab_pin.sym} 2380 800 0 0 {name=l320 lab=B6}
C {lab_pin.sym} 2420 830 0 1 {name=l321 lab=VSS}
C {lab_pin.sym} 2420 800 0 1 {name=l322 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 1000 0 0 {name=Q6_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 970 0 1 {name=l323 lab=C6}
C {lab_pin.sym} 2380 1000 0 0 {name=l324 lab=B6}
C {lab_pin.sym} 2420 1030 0 1 {name=l325 lab=VSS}
C {lab_pin.sym} 2420 1000 0 1 {name=l326 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 1200 0 0 {name=Q6_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1170 0 1 {name=l327 lab=C6}
C {lab_pin.sym} 2380 1200 0 0 {name=l328 lab=B6}
C {lab_pin.sym} 2420 1230 0 1 {name=l329 lab=VSS}
C {lab_pin.sym} 2420 1200 0 1 {name=l330 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 1400 0 0 {name=Q6_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1370 0 1 {name=l331 lab=C6}
C {lab_pin.sym} 2380 1400 0 0 {name=l332 lab=B6}
C {lab_pin.sym} 2420 1430 0 1 {name=l333 lab=VSS}
C {lab_pin.sym} 2420 1400 0 1 {name=l334 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 1600 0 0 {name=Q6_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1570 0 1 {name=l335 lab=C6}
C {lab_pin.sym} 2380 1600 0 0 {name=l336 lab=B6}
C {lab_pin.sym} 2420 1630 0 1 {name=l337 lab=VSS}
C {lab_pin.sym} 2420 1600 0 1 {name=l338 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 1800 0 0 {name=Q6_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1770 0 1 {name=l339 lab=C6}
C {lab_pin.sym} 2380 1800 0 0 {name=l340 lab=B6}
C {lab_pin.sym} 2420 1830 0 1 {name=l341 lab=VSS}
C {lab_pin.sym} 2420 1800 0 1 {name=l342 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 2000 0 0 {name=Q6_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 1970 0 1 {name=l343 lab=C6}
C {lab_pin.sym} 2380 2000 0 0 {name=l344 lab=B6}
C {lab_pin.sym} 2420 2030 0 1 {name=l345 lab=VSS}
C {lab_pin.sym} 2420 2000 0 1 {name=l346 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2400 2200 0 0 {name=Q6_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2420 2170 0 1 {name=l347 lab=C6}
C {lab_pin.sym} 2380 2200 0 0 {name=l348 lab=B6}
C {lab_pin.sym} 2420 2230 0 1 {name=l349 lab=VSS}
C {lab_pin.sym} 2420 2200 0 1 {name=l350 lab=VSS}
T {Unit 7} 2760 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2800 -300 0 0 {name=R7 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -330 0 0 {name=l351 lab=T7}
C {lab_pin.sym} 2800 -270 0 0 {name=l352 lab=B7}
C {sg13g2_pr/npn13G2.sym} 2800 0 0 0 {name=Q7_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 -30 0 1 {name=l353 lab=C7}
C {lab_pin.sym} 2780 0 0 0 {name=l354 lab=B7}
C {lab_pin.sym} 2820 30 0 1 {name=l355 lab=VSS}
C {lab_pin.sym} 2820 0 0 1 {name=l356 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 200 0 0 {name=Q7_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 170 0 1 {name=l357 lab=C7}
C {lab_pin.sym} 2780 200 0 0 {name=l358 lab=B7}
C {lab_pin.sym} 2820 230 0 1 {name=l359 lab=VSS}
C {lab_pin.sym} 2820 200 0 1 {name=l360 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 400 0 0 {name=Q7_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 370 0 1 {name=l361 lab=C7}
C {lab_pin.sym} 2780 400 0 0 {name=l362 lab=B7}
C {lab_pin.sym} 2820 430 0 1 {name=l363 lab=VSS}
C {lab_pin.sym} 2820 400 0 1 {name=l364 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 600 0 0 {name=Q7_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 570 0 1 {name=l365 lab=C7}
C {lab_pin.sym} 2780 600 0 0 {name=l366 lab=B7}
C {lab_pin.sym} 2820 630 0 1 {name=l367 lab=VSS}
C {lab_pin.sym} 2820 600 0 1 {name=l368 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 800 0 0 {name=Q7_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 770 0 1 {name=l369 lab=C7}
C {lab_pin.sym} 2780 800 0 0 {name=l370 lab=B7}
C {lab_pin.sym} 2820 830 0 1 {name=l371 lab=VSS}
C {lab_pin.sym} 2820 800 0 1 {name=l372 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 1000 0 0 {name=Q7_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 970 0 1 {name=l373 lab=C7}
C {lab_pin.sym} 2780 1000 0 0 {name=l374 lab=B7}
C {lab_pin.sym} 2820 1030 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 2820 1000 0 1 {name=l376 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 1200 0 0 {name=Q7_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1170 0 1 {name=l377 lab=C7}
C {lab_pin.sym} 2780 1200 0 0 {name=l378 lab=B7}
C {lab_pin.sym} 2820 1230 0 1 {name=l379 lab=VSS}
C {lab_pin.sym} 2820 1200 0 1 {name=l380 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 1400 0 0 {name=Q7_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1370 0 1 {name=l381 lab=C7}
C {lab_pin.sym} 2780 1400 0 0 {name=l382 lab=B7}
C {lab_pin.sym} 2820 1430 0 1 {name=l383 lab=VSS}
C {lab_pin.sym} 2820 1400 0 1 {name=l384 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 1600 0 0 {name=Q7_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1570 0 1 {name=l385 lab=C7}
C {lab_pin.sym} 2780 1600 0 0 {name=l386 lab=B7}
C {lab_pin.sym} 2820 1630 0 1 {name=l387 lab=VSS}
C {lab_pin.sym} 2820 1600 0 1 {name=l388 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 1800 0 0 {name=Q7_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1770 0 1 {name=l389 lab=C7}
C {lab_pin.sym} 2780 1800 0 0 {name=l390 lab=B7}
C {lab_pin.sym} 2820 1830 0 1 {name=l391 lab=VSS}
C {lab_pin.sym} 2820 1800 0 1 {name=l392 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 2000 0 0 {name=Q7_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 1970 0 1 {name=l393 lab=C7}
C {lab_pin.sym} 2780 2000 0 0 {name=l394 lab=B7}
C {lab_pin.sym} 2820 2030 0 1 {name=l395 lab=VSS}
C {lab_pin.sym} 2820 2000 0 1 {name=l396 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 2800 2200 0 0 {name=Q7_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2820 2170 0 1 {name=l397 lab=C7}
C {lab_pin.sym} 2780 2200 0 0 {name=l398 lab=B7}
C {lab_pin.sym} 2820 2230 0 1 {name=l399 lab=VSS}
C {lab_pin.sym} 2820 2200 0 1 {name=l400 lab=VSS}
T {Unit 8} 3160 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3200 -300 0 0 {name=R8 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 -330 0 0 {name=l401 lab=T8}
C {lab_pin.sym} 3200 -270 0 0 {name=l402 lab=B8}
C {sg13g2_pr/npn13G2.sym} 3200 0 0 0 {name=Q8_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 -30 0 1 {name=l403 lab=C8}
C {lab_pin.sym} 3180 0 0 0 {name=l404 lab=B8}
C {lab_pin.sym} 3220 30 0 1 {name=l405 lab=VSS}
C {lab_pin.sym} 3220 0 0 1 {name=l406 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 200 0 0 {name=Q8_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 170 0 1 {name=l407 lab=C8}
C {lab_pin.sym} 3180 200 0 0 {name=l408 lab=B8}
C {lab_pin.sym} 3220 230 0 1 {name=l409 lab=VSS}
C {lab_pin.sym} 3220 200 0 1 {name=l410 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 400 0 0 {name=Q8_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 370 0 1 {name=l411 lab=C8}
C {lab_pin.sym} 3180 400 0 0 {name=l412 lab=B8}
C {lab_pin.sym} 3220 430 0 1 {name=l413 lab=VSS}
C {lab_pin.sym} 3220 400 0 1 {name=l414 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 600 0 0 {name=Q8_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 570 0 1 {name=l415 lab=C8}
C {lab_pin.sym} 3180 600 0 0 {name=l416 lab=B8}
C {lab_pin.sym} 3220 630 0 1 {name=l417 lab=VSS}
C {lab_pin.sym} 3220 600 0 1 {name=l418 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 800 0 0 {name=Q8_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 770 0 1 {name=l419 lab=C8}
C {lab_pin.sym} 3180 800 0 0 {name=l420 lab=B8}
C {lab_pin.sym} 3220 830 0 1 {name=l421 lab=VSS}
C {lab_pin.sym} 3220 800 0 1 {name=l422 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 1000 0 0 {name=Q8_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 970 0 1 {name=l423 lab=C8}
C {lab_pin.sym} 3180 1000 0 0 {name=l424 lab=B8}
C {lab_pin.sym} 3220 1030 0 1 {name=l425 lab=VSS}
C {lab_pin.sym} 3220 1000 0 1 {name=l426 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 1200 0 0 {name=Q8_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1170 0 1 {name=l427 lab=C8}
C {lab_pin.sym} 3180 1200 0 0 {name=l428 lab=B8}
C {lab_pin.sym} 3220 1230 0 1 {name=l429 lab=VSS}
C {lab_pin.sym} 3220 1200 0 1 {name=l430 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 1400 0 0 {name=Q8_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1370 0 1 {name=l431 lab=C8}
C {lab_pin.sym} 3180 1400 0 0 {name=l432 lab=B8}
C {lab_pin.sym} 3220 1430 0 1 {name=l433 lab=VSS}
C {lab_pin.sym} 3220 1400 0 1 {name=l434 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 1600 0 0 {name=Q8_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1570 0 1 {name=l435 lab=C8}
C {lab_pin.sym} 3180 1600 0 0 {name=l436 lab=B8}
C {lab_pin.sym} 3220 1630 0 1 {name=l437 lab=VSS}
C {lab_pin.sym} 3220 1600 0 1 {name=l438 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 1800 0 0 {name=Q8_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1770 0 1 {name=l439 lab=C8}
C {lab_pin.sym} 3180 1800 0 0 {name=l440 lab=B8}
C {lab_pin.sym} 3220 1830 0 1 {name=l441 lab=VSS}
C {lab_pin.sym} 3220 1800 0 1 {name=l442 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 2000 0 0 {name=Q8_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 1970 0 1 {name=l443 lab=C8}
C {lab_pin.sym} 3180 2000 0 0 {name=l444 lab=B8}
C {lab_pin.sym} 3220 2030 0 1 {name=l445 lab=VSS}
C {lab_pin.sym} 3220 2000 0 1 {name=l446 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3200 2200 0 0 {name=Q8_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3220 2170 0 1 {name=l447 lab=C8}
C {lab_pin.sym} 3180 2200 0 0 {name=l448 lab=B8}
C {lab_pin.sym} 3220 2230 0 1 {name=l449 lab=VSS}
C {lab_pin.sym} 3220 2200 0 1 {name=l450 lab=VSS}
T {Unit 9} 3560 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 3600 -300 0 0 {name=R9 w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -330 0 0 {name=l451 lab=T9}
C {lab_pin.sym} 3600 -270 0 0 {name=l452 lab=B9}
C {sg13g2_pr/npn13G2.sym} 3600 0 0 0 {name=Q9_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 -30 0 1 {name=l453 lab=C9}
C {lab_pin.sym} 3580 0 0 0 {name=l454 lab=B9}
C {lab_pin.sym} 3620 30 0 1 {name=l455 lab=VSS}
C {lab_pin.sym} 3620 0 0 1 {name=l456 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 200 0 0 {name=Q9_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 170 0 1 {name=l457 lab=C9}
C {lab_pin.sym} 3580 200 0 0 {name=l458 lab=B9}
C {lab_pin.sym} 3620 230 0 1 {name=l459 lab=VSS}
C {lab_pin.sym} 3620 200 0 1 {name=l460 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 400 0 0 {name=Q9_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 370 0 1 {name=l461 lab=C9}
C {lab_pin.sym} 3580 400 0 0 {name=l462 lab=B9}
C {lab_pin.sym} 3620 430 0 1 {name=l463 lab=VSS}
C {lab_pin.sym} 3620 400 0 1 {name=l464 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 600 0 0 {name=Q9_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 570 0 1 {name=l465 lab=C9}
C {lab_pin.sym} 3580 600 0 0 {name=l466 lab=B9}
C {lab_pin.sym} 3620 630 0 1 {name=l467 lab=VSS}
C {lab_pin.sym} 3620 600 0 1 {name=l468 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 800 0 0 {name=Q9_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 770 0 1 {name=l469 lab=C9}
C {lab_pin.sym} 3580 800 0 0 {name=l470 lab=B9}
C {lab_pin.sym} 3620 830 0 1 {name=l471 lab=VSS}
C {lab_pin.sym} 3620 800 0 1 {name=l472 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 1000 0 0 {name=Q9_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 970 0 1 {name=l473 lab=C9}
C {lab_pin.sym} 3580 1000 0 0 {name=l474 lab=B9}
C {lab_pin.sym} 3620 1030 0 1 {name=l475 lab=VSS}
C {lab_pin.sym} 3620 1000 0 1 {name=l476 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 1200 0 0 {name=Q9_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1170 0 1 {name=l477 lab=C9}
C {lab_pin.sym} 3580 1200 0 0 {name=l478 lab=B9}
C {lab_pin.sym} 3620 1230 0 1 {name=l479 lab=VSS}
C {lab_pin.sym} 3620 1200 0 1 {name=l480 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 1400 0 0 {name=Q9_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1370 0 1 {name=l481 lab=C9}
C {lab_pin.sym} 3580 1400 0 0 {name=l482 lab=B9}
C {lab_pin.sym} 3620 1430 0 1 {name=l483 lab=VSS}
C {lab_pin.sym} 3620 1400 0 1 {name=l484 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 1600 0 0 {name=Q9_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1570 0 1 {name=l485 lab=C9}
C {lab_pin.sym} 3580 1600 0 0 {name=l486 lab=B9}
C {lab_pin.sym} 3620 1630 0 1 {name=l487 lab=VSS}
C {lab_pin.sym} 3620 1600 0 1 {name=l488 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 1800 0 0 {name=Q9_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1770 0 1 {name=l489 lab=C9}
C {lab_pin.sym} 3580 1800 0 0 {name=l490 lab=B9}
C {lab_pin.sym} 3620 1830 0 1 {name=l491 lab=VSS}
C {lab_pin.sym} 3620 1800 0 1 {name=l492 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 2000 0 0 {name=Q9_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 1970 0 1 {name=l493 lab=C9}
C {lab_pin.sym} 3580 2000 0 0 {name=l494 lab=B9}
C {lab_pin.sym} 3620 2030 0 1 {name=l495 lab=VSS}
C {lab_pin.sym} 3620 2000 0 1 {name=l496 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 3600 2200 0 0 {name=Q9_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 3620 2170 0 1 {name=l497 lab=C9}
C {lab_pin.sym} 3580 2200 0 0 {name=l498 lab=B9}
C {lab_pin.sym} 3620 2230 0 1 {name=l499 lab=VSS}
C {lab_pin.sym} 3620 2200 0 1 {name=l500 lab=VSS}
T {Replica} 3960 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 4000 -300 0 0 {name=RR w=0.5e-6 l=132.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4000 -330 0 0 {name=l501 lab=TR}
C {lab_pin.sym} 4000 -270 0 0 {name=l502 lab=BR}
C {sg13g2_pr/npn13G2.sym} 4000 0 0 0 {name=QR_0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 -30 0 1 {name=l503 lab=CR}
C {lab_pin.sym} 3980 0 0 0 {name=l504 lab=BR}
C {lab_pin.sym} 4020 30 0 1 {name=l505 lab=VSS}
C {lab_pin.sym} 4020 0 0 1 {name=l506 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 200 0 0 {name=QR_1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 170 0 1 {name=l507 lab=CR}
C {lab_pin.sym} 3980 200 0 0 {name=l508 lab=BR}
C {lab_pin.sym} 4020 230 0 1 {name=l509 lab=VSS}
C {lab_pin.sym} 4020 200 0 1 {name=l510 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 400 0 0 {name=QR_2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 370 0 1 {name=l511 lab=CR}
C {lab_pin.sym} 3980 400 0 0 {name=l512 lab=BR}
C {lab_pin.sym} 4020 430 0 1 {name=l513 lab=VSS}
C {lab_pin.sym} 4020 400 0 1 {name=l514 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 600 0 0 {name=QR_3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 570 0 1 {name=l515 lab=CR}
C {lab_pin.sym} 3980 600 0 0 {name=l516 lab=BR}
C {lab_pin.sym} 4020 630 0 1 {name=l517 lab=VSS}
C {lab_pin.sym} 4020 600 0 1 {name=l518 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 800 0 0 {name=QR_4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 770 0 1 {name=l519 lab=CR}
C {lab_pin.sym} 3980 800 0 0 {name=l520 lab=BR}
C {lab_pin.sym} 4020 830 0 1 {name=l521 lab=VSS}
C {lab_pin.sym} 4020 800 0 1 {name=l522 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 1000 0 0 {name=QR_5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 970 0 1 {name=l523 lab=CR}
C {lab_pin.sym} 3980 1000 0 0 {name=l524 lab=BR}
C {lab_pin.sym} 4020 1030 0 1 {name=l525 lab=VSS}
C {lab_pin.sym} 4020 1000 0 1 {name=l526 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 1200 0 0 {name=QR_6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 1170 0 1 {name=l527 lab=CR}
C {lab_pin.sym} 3980 1200 0 0 {name=l528 lab=BR}
C {lab_pin.sym} 4020 1230 0 1 {name=l529 lab=VSS}
C {lab_pin.sym} 4020 1200 0 1 {name=l530 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 1400 0 0 {name=QR_7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 1370 0 1 {name=l531 lab=CR}
C {lab_pin.sym} 3980 1400 0 0 {name=l532 lab=BR}
C {lab_pin.sym} 4020 1430 0 1 {name=l533 lab=VSS}
C {lab_pin.sym} 4020 1400 0 1 {name=l534 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 1600 0 0 {name=QR_8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 1570 0 1 {name=l535 lab=CR}
C {lab_pin.sym} 3980 1600 0 0 {name=l536 lab=BR}
C {lab_pin.sym} 4020 1630 0 1 {name=l537 lab=VSS}
C {lab_pin.sym} 4020 1600 0 1 {name=l538 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 1800 0 0 {name=QR_9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 1770 0 1 {name=l539 lab=CR}
C {lab_pin.sym} 3980 1800 0 0 {name=l540 lab=BR}
C {lab_pin.sym} 4020 1830 0 1 {name=l541 lab=VSS}
C {lab_pin.sym} 4020 1800 0 1 {name=l542 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 2000 0 0 {name=QR_10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 1970 0 1 {name=l543 lab=CR}
C {lab_pin.sym} 3980 2000 0 0 {name=l544 lab=BR}
C {lab_pin.sym} 4020 2030 0 1 {name=l545 lab=VSS}
C {lab_pin.sym} 4020 2000 0 1 {name=l546 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4000 2200 0 0 {name=QR_11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4020 2170 0 1 {name=l547 lab=CR}
C {lab_pin.sym} 3980 2200 0 0 {name=l548 lab=BR}
C {lab_pin.sym} 4020 2230 0 1 {name=l549 lab=VSS}
C {lab_pin.sym} 4020 2200 0 1 {name=l550 lab=VSS}
T {Dummies at both ends of each row} -840 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/npn13G2.sym} -800 0 0 0 {name=QD0 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 -30 0 1 {name=l551 lab=VSS}
C {lab_pin.sym} -820 0 0 0 {name=l552 lab=VSS}
C {lab_pin.sym} -780 30 0 1 {name=l553 lab=VSS}
C {lab_pin.sym} -780 0 0 1 {name=l554 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 200 0 0 {name=QD1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 170 0 1 {name=l555 lab=VSS}
C {lab_pin.sym} -820 200 0 0 {name=l556 lab=VSS}
C {lab_pin.sym} -780 230 0 1 {name=l557 lab=VSS}
C {lab_pin.sym} -780 200 0 1 {name=l558 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 400 0 0 {name=QD2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 370 0 1 {name=l559 lab=VSS}
C {lab_pin.sym} -820 400 0 0 {name=l560 lab=VSS}
C {lab_pin.sym} -780 430 0 1 {name=l561 lab=VSS}
C {lab_pin.sym} -780 400 0 1 {name=l562 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 600 0 0 {name=QD3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 570 0 1 {name=l563 lab=VSS}
C {lab_pin.sym} -820 600 0 0 {name=l564 lab=VSS}
C {lab_pin.sym} -780 630 0 1 {name=l565 lab=VSS}
C {lab_pin.sym} -780 600 0 1 {name=l566 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 800 0 0 {name=QD4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 770 0 1 {name=l567 lab=VSS}
C {lab_pin.sym} -820 800 0 0 {name=l568 lab=VSS}
C {lab_pin.sym} -780 830 0 1 {name=l569 lab=VSS}
C {lab_pin.sym} -780 800 0 1 {name=l570 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 1000 0 0 {name=QD5 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 970 0 1 {name=l571 lab=VSS}
C {lab_pin.sym} -820 1000 0 0 {name=l572 lab=VSS}
C {lab_pin.sym} -780 1030 0 1 {name=l573 lab=VSS}
C {lab_pin.sym} -780 1000 0 1 {name=l574 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 1200 0 0 {name=QD6 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 1170 0 1 {name=l575 lab=VSS}
C {lab_pin.sym} -820 1200 0 0 {name=l576 lab=VSS}
C {lab_pin.sym} -780 1230 0 1 {name=l577 lab=VSS}
C {lab_pin.sym} -780 1200 0 1 {name=l578 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 1400 0 0 {name=QD7 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 1370 0 1 {name=l579 lab=VSS}
C {lab_pin.sym} -820 1400 0 0 {name=l580 lab=VSS}
C {lab_pin.sym} -780 1430 0 1 {name=l581 lab=VSS}
C {lab_pin.sym} -780 1400 0 1 {name=l582 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 1600 0 0 {name=QD8 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 1570 0 1 {name=l583 lab=VSS}
C {lab_pin.sym} -820 1600 0 0 {name=l584 lab=VSS}
C {lab_pin.sym} -780 1630 0 1 {name=l585 lab=VSS}
C {lab_pin.sym} -780 1600 0 1 {name=l586 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 1800 0 0 {name=QD9 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 1770 0 1 {name=l587 lab=VSS}
C {lab_pin.sym} -820 1800 0 0 {name=l588 lab=VSS}
C {lab_pin.sym} -780 1830 0 1 {name=l589 lab=VSS}
C {lab_pin.sym} -780 1800 0 1 {name=l590 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 2000 0 0 {name=QD10 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 1970 0 1 {name=l591 lab=VSS}
C {lab_pin.sym} -820 2000 0 0 {name=l592 lab=VSS}
C {lab_pin.sym} -780 2030 0 1 {name=l593 lab=VSS}
C {lab_pin.sym} -780 2000 0 1 {name=l594 lab=VSS}
C {sg13g2_pr/npn13G2.sym} -800 2200 0 0 {name=QD11 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} -780 2170 0 1 {name=l595 lab=VSS}
C {lab_pin.sym} -820 2200 0 0 {name=l596 lab=VSS}
C {lab_pin.sym} -780 2230 0 1 {name=l597 lab=VSS}
C {lab_pin.sym} -780 2200 0 1 {name=l598 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 0 0 0 {name=QD12 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 -30 0 1 {name=l599 lab=VSS}
C {lab_pin.sym} 4380 0 0 0 {name=l600 lab=VSS}
C {lab_pin.sym} 4420 30 0 1 {name=l601 lab=VSS}
C {lab_pin.sym} 4420 0 0 1 {name=l602 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 200 0 0 {name=QD13 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 170 0 1 {name=l603 lab=VSS}
C {lab_pin.sym} 4380 200 0 0 {name=l604 lab=VSS}
C {lab_pin.sym} 4420 230 0 1 {name=l605 lab=VSS}
C {lab_pin.sym} 4420 200 0 1 {name=l606 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 400 0 0 {name=QD14 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 370 0 1 {name=l607 lab=VSS}
C {lab_pin.sym} 4380 400 0 0 {name=l608 lab=VSS}
C {lab_pin.sym} 4420 430 0 1 {name=l609 lab=VSS}
C {lab_pin.sym} 4420 400 0 1 {name=l610 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 600 0 0 {name=QD15 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 570 0 1 {name=l611 lab=VSS}
C {lab_pin.sym} 4380 600 0 0 {name=l612 lab=VSS}
C {lab_pin.sym} 4420 630 0 1 {name=l613 lab=VSS}
C {lab_pin.sym} 4420 600 0 1 {name=l614 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 800 0 0 {name=QD16 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 770 0 1 {name=l615 lab=VSS}
C {lab_pin.sym} 4380 800 0 0 {name=l616 lab=VSS}
C {lab_pin.sym} 4420 830 0 1 {name=l617 lab=VSS}
C {lab_pin.sym} 4420 800 0 1 {name=l618 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 1000 0 0 {name=QD17 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 970 0 1 {name=l619 lab=VSS}
C {lab_pin.sym} 4380 1000 0 0 {name=l620 lab=VSS}
C {lab_pin.sym} 4420 1030 0 1 {name=l621 lab=VSS}
C {lab_pin.sym} 4420 1000 0 1 {name=l622 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 1200 0 0 {name=QD18 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 1170 0 1 {name=l623 lab=VSS}
C {lab_pin.sym} 4380 1200 0 0 {name=l624 lab=VSS}
C {lab_pin.sym} 4420 1230 0 1 {name=l625 lab=VSS}
C {lab_pin.sym} 4420 1200 0 1 {name=l626 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 1400 0 0 {name=QD19 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 1370 0 1 {name=l627 lab=VSS}
C {lab_pin.sym} 4380 1400 0 0 {name=l628 lab=VSS}
C {lab_pin.sym} 4420 1430 0 1 {name=l629 lab=VSS}
C {lab_pin.sym} 4420 1400 0 1 {name=l630 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 1600 0 0 {name=QD20 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 1570 0 1 {name=l631 lab=VSS}
C {lab_pin.sym} 4380 1600 0 0 {name=l632 lab=VSS}
C {lab_pin.sym} 4420 1630 0 1 {name=l633 lab=VSS}
C {lab_pin.sym} 4420 1600 0 1 {name=l634 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 1800 0 0 {name=QD21 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 1770 0 1 {name=l635 lab=VSS}
C {lab_pin.sym} 4380 1800 0 0 {name=l636 lab=VSS}
C {lab_pin.sym} 4420 1830 0 1 {name=l637 lab=VSS}
C {lab_pin.sym} 4420 1800 0 1 {name=l638 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 2000 0 0 {name=QD22 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 1970 0 1 {name=l639 lab=VSS}
C {lab_pin.sym} 4380 2000 0 0 {name=l640 lab=VSS}
C {lab_pin.sym} 4420 2030 0 1 {name=l641 lab=VSS}
C {lab_pin.sym} 4420 2000 0 1 {name=l642 lab=VSS}
C {sg13g2_pr/npn13G2.sym} 4400 2200 0 0 {name=QD23 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 4420 2170 0 1 {name=l643 lab=VSS}
C {lab_pin.sym} 4380 2200 0 0 {name=l644 lab=VSS}
C {lab_pin.sym} 4420 2230 0 1 {name=l645 lab=VSS}
C {lab_pin.sym} 4420 2200 0 1 {name=l646 lab=VSS}
