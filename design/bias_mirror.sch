v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -400 -520 0 0 0.5 0.5 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=IREF}
C {opin.sym} -400 -340 0 0 {name=p4 lab=ISENSE}
C {opin.sym} -400 -320 0 0 {name=p5 lab=IFEED}
C {opin.sym} -400 -300 0 0 {name=p6 lab=IAMP}
C {opin.sym} -400 -280 0 0 {name=p7 lab=IFOL}
C {opin.sym} -400 -260 0 0 {name=p8 lab=PC}
C {opin.sym} -400 -240 0 0 {name=p9 lab=FEED_D}
C {opin.sym} -400 -220 0 0 {name=p10 lab=PG}
T {PG goes out to switch_bias as a gate alone} -400 -160 0 0 0.2 0.2 {}
T {PC and FEED_D, the cascode gate and the feed output ahead of its isolation switch, go out to the feed diverter in replica_load} -400 -180 0 0 0.2 0.2 {}
T {NMOS input, 1 : 5} 0 380 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} -200 500 0 0 {name=RN w=1u l=100u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} -200 470 0 1 {name=l1 lab=IREF}
C {lab_pin.sym} -200 530 0 1 {name=l2 lab=NG}
T {26 k, cascode gate 0.26 V above NG} -260 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 500 0 0 {name=MNC0 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 470 0 1 {name=l3 lab=NG}
C {lab_pin.sym} -20 500 0 0 {name=l4 lab=IREF}
C {lab_pin.sym} 20 530 0 1 {name=l5 lab=NS0}
C {lab_pin.sym} 20 500 0 1 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN0 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l7 lab=NS0}
C {lab_pin.sym} -20 700 0 0 {name=l8 lab=NG}
C {lab_pin.sym} 20 730 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l10 lab=VSS}
T {10 uA unit} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 500 0 0 {name=MNC1 l=2u w=20u ng=1 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l11 lab=PC}
C {lab_pin.sym} 180 500 0 0 {name=l12 lab=IREF}
C {lab_pin.sym} 220 530 0 1 {name=l13 lab=NS1}
C {lab_pin.sym} 220 500 0 1 {name=l14 lab=VSS}
T {cascode of the 5 units} 140 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 700 0 0 {name=MN1_1 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l15 lab=NS1}
C {lab_pin.sym} 180 700 0 0 {name=l16 lab=NG}
C {lab_pin.sym} 220 730 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l18 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 700 0 0 {name=MN1_2 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 670 0 1 {name=l19 lab=NS1}
C {lab_pin.sym} 380 700 0 0 {name=l20 lab=NG}
C {lab_pin.sym} 420 730 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 420 700 0 1 {name=l22 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 700 0 0 {name=MN1_3 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 1 {name=l23 lab=NS1}
C {lab_pin.sym} 580 700 0 0 {name=l24 lab=NG}
C {lab_pin.sym} 620 730 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 620 700 0 1 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 700 0 0 {name=MN1_4 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 670 0 1 {name=l27 lab=NS1}
C {lab_pin.sym} 780 700 0 0 {name=l28 lab=NG}
C {lab_pin.sym} 820 730 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 820 700 0 1 {name=l30 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 700 0 0 {name=MN1_5 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l31 lab=NS1}
C {lab_pin.sym} 980 700 0 0 {name=l32 lab=NG}
C {lab_pin.sym} 1020 730 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 1020 700 0 1 {name=l34 lab=VSS}
T {PMOS diode and cascode bias} 0 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MPD_1 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l36 lab=PG}
C {lab_pin.sym} 20 -270 0 1 {name=l37 lab=PD}
C {lab_pin.sym} 20 -300 0 1 {name=l38 lab=VDD}
T {25 uA unit} -60 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -300 0 0 {name=MPD_2 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -330 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 180 -300 0 0 {name=l40 lab=PG}
C {lab_pin.sym} 220 -270 0 1 {name=l41 lab=PD}
C {lab_pin.sym} 220 -300 0 1 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MPCD l=2u w=40u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l43 lab=PD}
C {lab_pin.sym} -20 -100 0 0 {name=l44 lab=PC}
C {lab_pin.sym} 20 -70 0 1 {name=l45 lab=PG}
C {lab_pin.sym} 20 -100 0 1 {name=l46 lab=VDD}
T {cascodes need no matching} -60 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RP w=1u l=34u b=0 m=1 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 170 0 1 {name=l47 lab=PG}
C {lab_pin.sym} 0 230 0 1 {name=l48 lab=PC}
T {8.8 k, cascode gate 0.44 V below PG} -60 245 0 0 0.2 0.2 {}
T {ISENSE, 4 units} 600 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=MSEN_1 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -330 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 580 -300 0 0 {name=l50 lab=PG}
C {lab_pin.sym} 620 -270 0 1 {name=l51 lab=PSEN}
C {lab_pin.sym} 620 -300 0 1 {name=l52 lab=VDD}
T {separate units, so the ratio follows the count} 540 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=MSEN_2 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -330 0 1 {name=l53 lab=VDD}
C {lab_pin.sym} 780 -300 0 0 {name=l54 lab=PG}
C {lab_pin.sym} 820 -270 0 1 {name=l55 lab=PSEN}
C {lab_pin.sym} 820 -300 0 1 {name=l56 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -300 0 0 {name=MSEN_3 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -330 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 980 -300 0 0 {name=l58 lab=PG}
C {lab_pin.sym} 1020 -270 0 1 {name=l59 lab=PSEN}
C {lab_pin.sym} 1020 -300 0 1 {name=l60 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=MSEN_4 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -330 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 1180 -300 0 0 {name=l62 lab=PG}
C {lab_pin.sym} 1220 -270 0 1 {name=l63 lab=PSEN}
C {lab_pin.sym} 1220 -300 0 1 {name=l64 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -100 0 0 {name=MCSEN l=2u w=40u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -130 0 1 {name=l65 lab=PSEN}
C {lab_pin.sym} 580 -100 0 0 {name=l66 lab=PC}
C {lab_pin.sym} 620 -70 0 1 {name=l67 lab=SENSE_D}
C {lab_pin.sym} 620 -100 0 1 {name=l68 lab=VDD}
T {IFEED, 80 units, for the two-unit replica} 1600 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -300 0 0 {name=MFEED_1 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -330 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1580 -300 0 0 {name=l70 lab=PG}
C {lab_pin.sym} 1620 -270 0 1 {name=l71 lab=PFEED}
C {lab_pin.sym} 1620 -300 0 1 {name=l72 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -300 0 0 {name=MFEED_2 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -330 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 1780 -300 0 0 {name=l74 lab=PG}
C {lab_pin.sym} 1820 -270 0 1 {name=l75 lab=PFEED}
C {lab_pin.sym} 1820 -300 0 1 {name=l76 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=MFEED_3 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -330 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1980 -300 0 0 {name=l78 lab=PG}
C {lab_pin.sym} 2020 -270 0 1 {name=l79 lab=PFEED}
C {lab_pin.sym} 2020 -300 0 1 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -300 0 0 {name=MFEED_4 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -330 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 2180 -300 0 0 {name=l82 lab=PG}
C {lab_pin.sym} 2220 -270 0 1 {name=l83 lab=PFEED}
C {lab_pin.sym} 2220 -300 0 1 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=MFEED_5 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -330 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 2380 -300 0 0 {name=l86 lab=PG}
C {lab_pin.sym} 2420 -270 0 1 {name=l87 lab=PFEED}
C {lab_pin.sym} 2420 -300 0 1 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -300 0 0 {name=MFEED_6 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -330 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2580 -300 0 0 {name=l90 lab=PG}
C {lab_pin.sym} 2620 -270 0 1 {name=l91 lab=PFEED}
C {lab_pin.sym} 2620 -300 0 1 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -300 0 0 {name=MFEED_7 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -330 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2780 -300 0 0 {name=l94 lab=PG}
C {lab_pin.sym} 2820 -270 0 1 {name=l95 lab=PFEED}
C {lab_pin.sym} 2820 -300 0 1 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -300 0 0 {name=MFEED_8 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 1 {name=l97 lab=VDD}
C {lab_pin.sym} 2980 -300 0 0 {name=l98 lab=PG}
C {lab_pin.sym} 3020 -270 0 1 {name=l99 lab=PFEED}
C {lab_pin.sym} 3020 -300 0 1 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -300 0 0 {name=MFEED_9 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -330 0 1 {name=l101 lab=VDD}
C {lab_pin.sym} 3180 -300 0 0 {name=l102 lab=PG}
C {lab_pin.sym} 3220 -270 0 1 {name=l103 lab=PFEED}
C {lab_pin.sym} 3220 -300 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -300 0 0 {name=MFEED_10 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -330 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 3380 -300 0 0 {name=l106 lab=PG}
C {lab_pin.sym} 3420 -270 0 1 {name=l107 lab=PFEED}
C {lab_pin.sym} 3420 -300 0 1 {name=l108 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -500 0 0 {name=MFEED_11 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -530 0 1 {name=l109 lab=VDD}
C {lab_pin.sym} 1580 -500 0 0 {name=l110 lab=PG}
C {lab_pin.sym} 1620 -470 0 1 {name=l111 lab=PFEED}
C {lab_pin.sym} 1620 -500 0 1 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -500 0 0 {name=MFEED_12 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -530 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1780 -500 0 0 {name=l114 lab=PG}
C {lab_pin.sym} 1820 -470 0 1 {name=l115 lab=PFEED}
C {lab_pin.sym} 1820 -500 0 1 {name=l116 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -500 0 0 {name=MFEED_13 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -530 0 1 {name=l117 lab=VDD}
C {lab_pin.sym} 1980 -500 0 0 {name=l118 lab=PG}
C {lab_pin.sym} 2020 -470 0 1 {name=l119 lab=PFEED}
C {lab_pin.sym} 2020 -500 0 1 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -500 0 0 {name=MFEED_14 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -530 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 2180 -500 0 0 {name=l122 lab=PG}
C {lab_pin.sym} 2220 -470 0 1 {name=l123 lab=PFEED}
C {lab_pin.sym} 2220 -500 0 1 {name=l124 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -500 0 0 {name=MFEED_15 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -530 0 1 {name=l125 lab=VDD}
C {lab_pin.sym} 2380 -500 0 0 {name=l126 lab=PG}
C {lab_pin.sym} 2420 -470 0 1 {name=l127 lab=PFEED}
C {lab_pin.sym} 2420 -500 0 1 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -500 0 0 {name=MFEED_16 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -530 0 1 {name=l129 lab=VDD}
C {lab_pin.sym} 2580 -500 0 0 {name=l130 lab=PG}
C {lab_pin.sym} 2620 -470 0 1 {name=l131 lab=PFEED}
C {lab_pin.sym} 2620 -500 0 1 {name=l132 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -500 0 0 {name=MFEED_17 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -530 0 1 {name=l133 lab=VDD}
C {lab_pin.sym} 2780 -500 0 0 {name=l134 lab=PG}
C {lab_pin.sym} 2820 -470 0 1 {name=l135 lab=PFEED}
C {lab_pin.sym} 2820 -500 0 1 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -500 0 0 {name=MFEED_18 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -530 0 1 {name=l137 lab=VDD}
C {lab_pin.sym} 2980 -500 0 0 {name=l138 lab=PG}
C {lab_pin.sym} 3020 -470 0 1 {name=l139 lab=PFEED}
C {lab_pin.sym} 3020 -500 0 1 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -500 0 0 {name=MFEED_19 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -530 0 1 {name=l141 lab=VDD}
C {lab_pin.sym} 3180 -500 0 0 {name=l142 lab=PG}
C {lab_pin.sym} 3220 -470 0 1 {name=l143 lab=PFEED}
C {lab_pin.sym} 3220 -500 0 1 {name=l144 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -500 0 0 {name=MFEED_20 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -530 0 1 {name=l145 lab=VDD}
C {lab_pin.sym} 3380 -500 0 0 {name=l146 lab=PG}
C {lab_pin.sym} 3420 -470 0 1 {name=l147 lab=PFEED}
C {lab_pin.sym} 3420 -500 0 1 {name=l148 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -700 0 0 {name=MFEED_21 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -730 0 1 {name=l149 lab=VDD}
C {lab_pin.sym} 1580 -700 0 0 {name=l150 lab=PG}
C {lab_pin.sym} 1620 -670 0 1 {name=l151 lab=PFEED}
C {lab_pin.sym} 1620 -700 0 1 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -700 0 0 {name=MFEED_22 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -730 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 1780 -700 0 0 {name=l154 lab=PG}
C {lab_pin.sym} 1820 -670 0 1 {name=l155 lab=PFEED}
C {lab_pin.sym} 1820 -700 0 1 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -700 0 0 {name=MFEED_23 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -730 0 1 {name=l157 lab=VDD}
C {lab_pin.sym} 1980 -700 0 0 {name=l158 lab=PG}
C {lab_pin.sym} 2020 -670 0 1 {name=l159 lab=PFEED}
C {lab_pin.sym} 2020 -700 0 1 {name=l160 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -700 0 0 {name=MFEED_24 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -730 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 2180 -700 0 0 {name=l162 lab=PG}
C {lab_pin.sym} 2220 -670 0 1 {name=l163 lab=PFEED}
C {lab_pin.sym} 2220 -700 0 1 {name=l164 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -700 0 0 {name=MFEED_25 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -730 0 1 {name=l165 lab=VDD}
C {lab_pin.sym} 2380 -700 0 0 {name=l166 lab=PG}
C {lab_pin.sym} 2420 -670 0 1 {name=l167 lab=PFEED}
C {lab_pin.sym} 2420 -700 0 1 {name=l168 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -700 0 0 {name=MFEED_26 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -730 0 1 {name=l169 lab=VDD}
C {lab_pin.sym} 2580 -700 0 0 {name=l170 lab=PG}
C {lab_pin.sym} 2620 -670 0 1 {name=l171 lab=PFEED}
C {lab_pin.sym} 2620 -700 0 1 {name=l172 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -700 0 0 {name=MFEED_27 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -730 0 1 {name=l173 lab=VDD}
C {lab_pin.sym} 2780 -700 0 0 {name=l174 lab=PG}
C {lab_pin.sym} 2820 -670 0 1 {name=l175 lab=PFEED}
C {lab_pin.sym} 2820 -700 0 1 {name=l176 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -700 0 0 {name=MFEED_28 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -730 0 1 {name=l177 lab=VDD}
C {lab_pin.sym} 2980 -700 0 0 {name=l178 lab=PG}
C {lab_pin.sym} 3020 -670 0 1 {name=l179 lab=PFEED}
C {lab_pin.sym} 3020 -700 0 1 {name=l180 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -700 0 0 {name=MFEED_29 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -730 0 1 {name=l181 lab=VDD}
C {lab_pin.sym} 3180 -700 0 0 {name=l182 lab=PG}
C {lab_pin.sym} 3220 -670 0 1 {name=l183 lab=PFEED}
C {lab_pin.sym} 3220 -700 0 1 {name=l184 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -700 0 0 {name=MFEED_30 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -730 0 1 {name=l185 lab=VDD}
C {lab_pin.sym} 3380 -700 0 0 {name=l186 lab=PG}
C {lab_pin.sym} 3420 -670 0 1 {name=l187 lab=PFEED}
C {lab_pin.sym} 3420 -700 0 1 {name=l188 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -900 0 0 {name=MFEED_31 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -930 0 1 {name=l189 lab=VDD}
C {lab_pin.sym} 1580 -900 0 0 {name=l190 lab=PG}
C {lab_pin.sym} 1620 -870 0 1 {name=l191 lab=PFEED}
C {lab_pin.sym} 1620 -900 0 1 {name=l192 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -900 0 0 {name=MFEED_32 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -930 0 1 {name=l193 lab=VDD}
C {lab_pin.sym} 1780 -900 0 0 {name=l194 lab=PG}
C {lab_pin.sym} 1820 -870 0 1 {name=l195 lab=PFEED}
C {lab_pin.sym} 1820 -900 0 1 {name=l196 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -900 0 0 {name=MFEED_33 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -930 0 1 {name=l197 lab=VDD}
C {lab_pin.sym} 1980 -900 0 0 {name=l198 lab=PG}
C {lab_pin.sym} 2020 -870 0 1 {name=l199 lab=PFEED}
C {lab_pin.sym} 2020 -900 0 1 {name=l200 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -900 0 0 {name=MFEED_34 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -930 0 1 {name=l201 lab=VDD}
C {lab_pin.sym} 2180 -900 0 0 {name=l202 lab=PG}
C {lab_pin.sym} 2220 -870 0 1 {name=l203 lab=PFEED}
C {lab_pin.sym} 2220 -900 0 1 {name=l204 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -900 0 0 {name=MFEED_35 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -930 0 1 {name=l205 lab=VDD}
C {lab_pin.sym} 2380 -900 0 0 {name=l206 lab=PG}
C {lab_pin.sym} 2420 -870 0 1 {name=l207 lab=PFEED}
C {lab_pin.sym} 2420 -900 0 1 {name=l208 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -900 0 0 {name=MFEED_36 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -930 0 1 {name=l209 lab=VDD}
C {lab_pin.sym} 2580 -900 0 0 {name=l210 lab=PG}
C {lab_pin.sym} 2620 -870 0 1 {name=l211 lab=PFEED}
C {lab_pin.sym} 2620 -900 0 1 {name=l212 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -900 0 0 {name=MFEED_37 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -930 0 1 {name=l213 lab=VDD}
C {lab_pin.sym} 2780 -900 0 0 {name=l214 lab=PG}
C {lab_pin.sym} 2820 -870 0 1 {name=l215 lab=PFEED}
C {lab_pin.sym} 2820 -900 0 1 {name=l216 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -900 0 0 {name=MFEED_38 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -930 0 1 {name=l217 lab=VDD}
C {lab_pin.sym} 2980 -900 0 0 {name=l218 lab=PG}
C {lab_pin.sym} 3020 -870 0 1 {name=l219 lab=PFEED}
C {lab_pin.sym} 3020 -900 0 1 {name=l220 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -900 0 0 {name=MFEED_39 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -930 0 1 {name=l221 lab=VDD}
C {lab_pin.sym} 3180 -900 0 0 {name=l222 lab=PG}
C {lab_pin.sym} 3220 -870 0 1 {name=l223 lab=PFEED}
C {lab_pin.sym} 3220 -900 0 1 {name=l224 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -900 0 0 {name=MFEED_40 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -930 0 1 {name=l225 lab=VDD}
C {lab_pin.sym} 3380 -900 0 0 {name=l226 lab=PG}
C {lab_pin.sym} 3420 -870 0 1 {name=l227 lab=PFEED}
C {lab_pin.sym} 3420 -900 0 1 {name=l228 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=MCFEED l=2u w=40u ng=1 m=80 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 1 {name=l229 lab=PFEED}
C {lab_pin.sym} 1580 -100 0 0 {name=l230 lab=PC}
C {lab_pin.sym} 1620 -70 0 1 {name=l231 lab=FEED_D}
C {lab_pin.sym} 1620 -100 0 1 {name=l232 lab=VDD}
T {IAMP and IFOL} 3800 -420 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -300 0 0 {name=MAMP l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -330 0 1 {name=l233 lab=VDD}
C {lab_pin.sym} 3780 -300 0 0 {name=l234 lab=PG}
C {lab_pin.sym} 3820 -270 0 1 {name=l235 lab=PAMP}
C {lab_pin.sym} 3820 -300 0 1 {name=l236 lab=VDD}
T {0.4 unit, 10 uA} 3740 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3800 -100 0 0 {name=MCAMP l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3820 -130 0 1 {name=l237 lab=PAMP}
C {lab_pin.sym} 3780 -100 0 0 {name=l238 lab=PC}
C {lab_pin.sym} 3820 -70 0 1 {name=l239 lab=IAMP}
C {lab_pin.sym} 3820 -100 0 1 {name=l240 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -300 0 0 {name=MFOL l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -330 0 1 {name=l241 lab=VDD}
C {lab_pin.sym} 3980 -300 0 0 {name=l242 lab=PG}
C {lab_pin.sym} 4020 -270 0 1 {name=l243 lab=PFOL}
C {lab_pin.sym} 4020 -300 0 1 {name=l244 lab=VDD}
T {0.4 unit, 10 uA} 3940 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4000 -100 0 0 {name=MCFOL l=2u w=16u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4020 -130 0 1 {name=l245 lab=PFOL}
C {lab_pin.sym} 3980 -100 0 0 {name=l246 lab=PC}
C {lab_pin.sym} 4020 -70 0 1 {name=l247 lab=IFOL}
C {lab_pin.sym} 4020 -100 0 1 {name=l248 lab=VDD}
T {Output isolation} 4960 -300 0 0 0.25 0.25 {}
T {Gate on VDD, so the outputs are open while VDD is down and VCC or the tester holds the pins up; the PMOS drains and their n-well can't be fed backwards} 4960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 0 0 0 {name=MISOSEN l=0.45u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5020 -30 0 1 {name=liso1 lab=SENSE_D}
C {lab_pin.sym} 4980 0 0 0 {name=liso2 lab=VDD}
C {lab_pin.sym} 5020 30 0 1 {name=liso3 lab=ISENSE}
C {lab_pin.sym} 5020 0 0 1 {name=liso4 lab=VSS}
T {100 uA at the pin's 1.5 V with 3.0 V on the gate} 5060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 0 0 0 {name=MISOFEED l=0.45u w=80u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5320 -30 0 1 {name=liso5 lab=FEED_D}
C {lab_pin.sym} 5280 0 0 0 {name=liso6 lab=VDD}
C {lab_pin.sym} 5320 30 0 1 {name=liso7 lab=IFEED}
C {lab_pin.sym} 5320 0 0 1 {name=liso8 lab=VSS}
T {2 mA with X up to 1.6 V and 3.0 V on the gate; it also holds X below VDD - Vgs early in the ramp} 5360 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1100 0 0 {name=MFEED_41 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1130 0 1 {name=l300 lab=VDD}
C {lab_pin.sym} 1580 -1100 0 0 {name=l301 lab=PG}
C {lab_pin.sym} 1620 -1070 0 1 {name=l302 lab=PFEED}
C {lab_pin.sym} 1620 -1100 0 1 {name=l303 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1100 0 0 {name=MFEED_42 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1130 0 1 {name=l304 lab=VDD}
C {lab_pin.sym} 1780 -1100 0 0 {name=l305 lab=PG}
C {lab_pin.sym} 1820 -1070 0 1 {name=l306 lab=PFEED}
C {lab_pin.sym} 1820 -1100 0 1 {name=l307 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1100 0 0 {name=MFEED_43 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1130 0 1 {name=l308 lab=VDD}
C {lab_pin.sym} 1980 -1100 0 0 {name=l309 lab=PG}
C {lab_pin.sym} 2020 -1070 0 1 {name=l310 lab=PFEED}
C {lab_pin.sym} 2020 -1100 0 1 {name=l311 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1100 0 0 {name=MFEED_44 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1130 0 1 {name=l312 lab=VDD}
C {lab_pin.sym} 2180 -1100 0 0 {name=l313 lab=PG}
C {lab_pin.sym} 2220 -1070 0 1 {name=l314 lab=PFEED}
C {lab_pin.sym} 2220 -1100 0 1 {name=l315 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1100 0 0 {name=MFEED_45 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1130 0 1 {name=l316 lab=VDD}
C {lab_pin.sym} 2380 -1100 0 0 {name=l317 lab=PG}
C {lab_pin.sym} 2420 -1070 0 1 {name=l318 lab=PFEED}
C {lab_pin.sym} 2420 -1100 0 1 {name=l319 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1100 0 0 {name=MFEED_46 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -1130 0 1 {name=l320 lab=VDD}
C {lab_pin.sym} 2580 -1100 0 0 {name=l321 lab=PG}
C {lab_pin.sym} 2620 -1070 0 1 {name=l322 lab=PFEED}
C {lab_pin.sym} 2620 -1100 0 1 {name=l323 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1100 0 0 {name=MFEED_47 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1130 0 1 {name=l324 lab=VDD}
C {lab_pin.sym} 2780 -1100 0 0 {name=l325 lab=PG}
C {lab_pin.sym} 2820 -1070 0 1 {name=l326 lab=PFEED}
C {lab_pin.sym} 2820 -1100 0 1 {name=l327 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -1100 0 0 {name=MFEED_48 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1130 0 1 {name=l328 lab=VDD}
C {lab_pin.sym} 2980 -1100 0 0 {name=l329 lab=PG}
C {lab_pin.sym} 3020 -1070 0 1 {name=l330 lab=PFEED}
C {lab_pin.sym} 3020 -1100 0 1 {name=l331 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -1100 0 0 {name=MFEED_49 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -1130 0 1 {name=l332 lab=VDD}
C {lab_pin.sym} 3180 -1100 0 0 {name=l333 lab=PG}
C {lab_pin.sym} 3220 -1070 0 1 {name=l334 lab=PFEED}
C {lab_pin.sym} 3220 -1100 0 1 {name=l335 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -1100 0 0 {name=MFEED_50 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -1130 0 1 {name=l336 lab=VDD}
C {lab_pin.sym} 3380 -1100 0 0 {name=l337 lab=PG}
C {lab_pin.sym} 3420 -1070 0 1 {name=l338 lab=PFEED}
C {lab_pin.sym} 3420 -1100 0 1 {name=l339 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1300 0 0 {name=MFEED_51 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1330 0 1 {name=l340 lab=VDD}
C {lab_pin.sym} 1580 -1300 0 0 {name=l341 lab=PG}
C {lab_pin.sym} 1620 -1270 0 1 {name=l342 lab=PFEED}
C {lab_pin.sym} 1620 -1300 0 1 {name=l343 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1300 0 0 {name=MFEED_52 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1330 0 1 {name=l344 lab=VDD}
C {lab_pin.sym} 1780 -1300 0 0 {name=l345 lab=PG}
C {lab_pin.sym} 1820 -1270 0 1 {name=l346 lab=PFEED}
C {lab_pin.sym} 1820 -1300 0 1 {name=l347 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1300 0 0 {name=MFEED_53 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1330 0 1 {name=l348 lab=VDD}
C {lab_pin.sym} 1980 -1300 0 0 {name=l349 lab=PG}
C {lab_pin.sym} 2020 -1270 0 1 {name=l350 lab=PFEED}
C {lab_pin.sym} 2020 -1300 0 1 {name=l351 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1300 0 0 {name=MFEED_54 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1330 0 1 {name=l352 lab=VDD}
C {lab_pin.sym} 2180 -1300 0 0 {name=l353 lab=PG}
C {lab_pin.sym} 2220 -1270 0 1 {name=l354 lab=PFEED}
C {lab_pin.sym} 2220 -1300 0 1 {name=l355 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1300 0 0 {name=MFEED_55 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1330 0 1 {name=l356 lab=VDD}
C {lab_pin.sym} 2380 -1300 0 0 {name=l357 lab=PG}
C {lab_pin.sym} 2420 -1270 0 1 {name=l358 lab=PFEED}
C {lab_pin.sym} 2420 -1300 0 1 {name=l359 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1300 0 0 {name=MFEED_56 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -1330 0 1 {name=l360 lab=VDD}
C {lab_pin.sym} 2580 -1300 0 0 {name=l361 lab=PG}
C {lab_pin.sym} 2620 -1270 0 1 {name=l362 lab=PFEED}
C {lab_pin.sym} 2620 -1300 0 1 {name=l363 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1300 0 0 {name=MFEED_57 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1330 0 1 {name=l364 lab=VDD}
C {lab_pin.sym} 2780 -1300 0 0 {name=l365 lab=PG}
C {lab_pin.sym} 2820 -1270 0 1 {name=l366 lab=PFEED}
C {lab_pin.sym} 2820 -1300 0 1 {name=l367 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -1300 0 0 {name=MFEED_58 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1330 0 1 {name=l368 lab=VDD}
C {lab_pin.sym} 2980 -1300 0 0 {name=l369 lab=PG}
C {lab_pin.sym} 3020 -1270 0 1 {name=l370 lab=PFEED}
C {lab_pin.sym} 3020 -1300 0 1 {name=l371 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -1300 0 0 {name=MFEED_59 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -1330 0 1 {name=l372 lab=VDD}
C {lab_pin.sym} 3180 -1300 0 0 {name=l373 lab=PG}
C {lab_pin.sym} 3220 -1270 0 1 {name=l374 lab=PFEED}
C {lab_pin.sym} 3220 -1300 0 1 {name=l375 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -1300 0 0 {name=MFEED_60 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -1330 0 1 {name=l376 lab=VDD}
C {lab_pin.sym} 3380 -1300 0 0 {name=l377 lab=PG}
C {lab_pin.sym} 3420 -1270 0 1 {name=l378 lab=PFEED}
C {lab_pin.sym} 3420 -1300 0 1 {name=l379 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1500 0 0 {name=MFEED_61 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1530 0 1 {name=l380 lab=VDD}
C {lab_pin.sym} 1580 -1500 0 0 {name=l381 lab=PG}
C {lab_pin.sym} 1620 -1470 0 1 {name=l382 lab=PFEED}
C {lab_pin.sym} 1620 -1500 0 1 {name=l383 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1500 0 0 {name=MFEED_62 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1530 0 1 {name=l384 lab=VDD}
C {lab_pin.sym} 1780 -1500 0 0 {name=l385 lab=PG}
C {lab_pin.sym} 1820 -1470 0 1 {name=l386 lab=PFEED}
C {lab_pin.sym} 1820 -1500 0 1 {name=l387 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1500 0 0 {name=MFEED_63 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1530 0 1 {name=l388 lab=VDD}
C {lab_pin.sym} 1980 -1500 0 0 {name=l389 lab=PG}
C {lab_pin.sym} 2020 -1470 0 1 {name=l390 lab=PFEED}
C {lab_pin.sym} 2020 -1500 0 1 {name=l391 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1500 0 0 {name=MFEED_64 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1530 0 1 {name=l392 lab=VDD}
C {lab_pin.sym} 2180 -1500 0 0 {name=l393 lab=PG}
C {lab_pin.sym} 2220 -1470 0 1 {name=l394 lab=PFEED}
C {lab_pin.sym} 2220 -1500 0 1 {name=l395 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1500 0 0 {name=MFEED_65 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1530 0 1 {name=l396 lab=VDD}
C {lab_pin.sym} 2380 -1500 0 0 {name=l397 lab=PG}
C {lab_pin.sym} 2420 -1470 0 1 {name=l398 lab=PFEED}
C {lab_pin.sym} 2420 -1500 0 1 {name=l399 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1500 0 0 {name=MFEED_66 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -1530 0 1 {name=l400 lab=VDD}
C {lab_pin.sym} 2580 -1500 0 0 {name=l401 lab=PG}
C {lab_pin.sym} 2620 -1470 0 1 {name=l402 lab=PFEED}
C {lab_pin.sym} 2620 -1500 0 1 {name=l403 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1500 0 0 {name=MFEED_67 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1530 0 1 {name=l404 lab=VDD}
C {lab_pin.sym} 2780 -1500 0 0 {name=l405 lab=PG}
C {lab_pin.sym} 2820 -1470 0 1 {name=l406 lab=PFEED}
C {lab_pin.sym} 2820 -1500 0 1 {name=l407 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -1500 0 0 {name=MFEED_68 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1530 0 1 {name=l408 lab=VDD}
C {lab_pin.sym} 2980 -1500 0 0 {name=l409 lab=PG}
C {lab_pin.sym} 3020 -1470 0 1 {name=l410 lab=PFEED}
C {lab_pin.sym} 3020 -1500 0 1 {name=l411 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -1500 0 0 {name=MFEED_69 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -1530 0 1 {name=l412 lab=VDD}
C {lab_pin.sym} 3180 -1500 0 0 {name=l413 lab=PG}
C {lab_pin.sym} 3220 -1470 0 1 {name=l414 lab=PFEED}
C {lab_pin.sym} 3220 -1500 0 1 {name=l415 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -1500 0 0 {name=MFEED_70 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -1530 0 1 {name=l416 lab=VDD}
C {lab_pin.sym} 3380 -1500 0 0 {name=l417 lab=PG}
C {lab_pin.sym} 3420 -1470 0 1 {name=l418 lab=PFEED}
C {lab_pin.sym} 3420 -1500 0 1 {name=l419 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -1700 0 0 {name=MFEED_71 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -1730 0 1 {name=l420 lab=VDD}
C {lab_pin.sym} 1580 -1700 0 0 {name=l421 lab=PG}
C {lab_pin.sym} 1620 -1670 0 1 {name=l422 lab=PFEED}
C {lab_pin.sym} 1620 -1700 0 1 {name=l423 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -1700 0 0 {name=MFEED_72 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -1730 0 1 {name=l424 lab=VDD}
C {lab_pin.sym} 1780 -1700 0 0 {name=l425 lab=PG}
C {lab_pin.sym} 1820 -1670 0 1 {name=l426 lab=PFEED}
C {lab_pin.sym} 1820 -1700 0 1 {name=l427 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -1700 0 0 {name=MFEED_73 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -1730 0 1 {name=l428 lab=VDD}
C {lab_pin.sym} 1980 -1700 0 0 {name=l429 lab=PG}
C {lab_pin.sym} 2020 -1670 0 1 {name=l430 lab=PFEED}
C {lab_pin.sym} 2020 -1700 0 1 {name=l431 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2200 -1700 0 0 {name=MFEED_74 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -1730 0 1 {name=l432 lab=VDD}
C {lab_pin.sym} 2180 -1700 0 0 {name=l433 lab=PG}
C {lab_pin.sym} 2220 -1670 0 1 {name=l434 lab=PFEED}
C {lab_pin.sym} 2220 -1700 0 1 {name=l435 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -1700 0 0 {name=MFEED_75 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -1730 0 1 {name=l436 lab=VDD}
C {lab_pin.sym} 2380 -1700 0 0 {name=l437 lab=PG}
C {lab_pin.sym} 2420 -1670 0 1 {name=l438 lab=PFEED}
C {lab_pin.sym} 2420 -1700 0 1 {name=l439 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -1700 0 0 {name=MFEED_76 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -1730 0 1 {name=l440 lab=VDD}
C {lab_pin.sym} 2580 -1700 0 0 {name=l441 lab=PG}
C {lab_pin.sym} 2620 -1670 0 1 {name=l442 lab=PFEED}
C {lab_pin.sym} 2620 -1700 0 1 {name=l443 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -1700 0 0 {name=MFEED_77 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -1730 0 1 {name=l444 lab=VDD}
C {lab_pin.sym} 2780 -1700 0 0 {name=l445 lab=PG}
C {lab_pin.sym} 2820 -1670 0 1 {name=l446 lab=PFEED}
C {lab_pin.sym} 2820 -1700 0 1 {name=l447 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -1700 0 0 {name=MFEED_78 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -1730 0 1 {name=l448 lab=VDD}
C {lab_pin.sym} 2980 -1700 0 0 {name=l449 lab=PG}
C {lab_pin.sym} 3020 -1670 0 1 {name=l450 lab=PFEED}
C {lab_pin.sym} 3020 -1700 0 1 {name=l451 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -1700 0 0 {name=MFEED_79 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3220 -1730 0 1 {name=l452 lab=VDD}
C {lab_pin.sym} 3180 -1700 0 0 {name=l453 lab=PG}
C {lab_pin.sym} 3220 -1670 0 1 {name=l454 lab=PFEED}
C {lab_pin.sym} 3220 -1700 0 1 {name=l455 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 3400 -1700 0 0 {name=MFEED_80 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3420 -1730 0 1 {name=l456 lab=VDD}
C {lab_pin.sym} 3380 -1700 0 0 {name=l457 lab=PG}
C {lab_pin.sym} 3420 -1670 0 1 {name=l458 lab=PFEED}
C {lab_pin.sym} 3420 -1700 0 1 {name=l459 lab=VDD}
