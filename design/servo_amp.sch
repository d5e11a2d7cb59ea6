v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Servo op-amp} -1200 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -940 0 0 {name=p3 lab=INP}
C {ipin.sym} -1200 -920 0 0 {name=p4 lab=INN}
C {opin.sym} -1200 -900 0 0 {name=p5 lab=OUT}
C {iopin.sym} -1200 -880 0 0 {name=p6 lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=2u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Bias diode, 2.5 uA a unit} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 w=2u l=4u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=BIASP}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
T {5 uA into the PMOS diode} 460 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN3 w=2u l=4u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=RELEASE}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {Overpowers MP7 once bias is present} 860 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP1 w=2u l=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=DIODE}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=BIASP}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=BIASP}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=VDD}
T {PMOS diode, 2.5 uA a unit} 1260 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R1 w=1u l=154.50u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 1600 30 0 1 {name=l18 lab=DIODE}
T {Half of R2 for two units} 1660 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 0 0 0 {name=MP2 w=2u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=TAIL1}
C {lab_pin.sym} 1980 0 0 0 {name=l20 lab=BIASP}
C {lab_pin.sym} 2020 30 0 1 {name=l21 lab=SOURCE1}
C {lab_pin.sym} 2020 0 0 1 {name=l22 lab=VDD}
T {Split tail, 2.5 uA a side} 2060 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R2 w=1u l=309.27u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l23 lab=VDD}
C {lab_pin.sym} 0 330 0 1 {name=l24 lab=TAIL1}
T {0.2 V of degeneration cuts tail mismatch} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MP3 w=2u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l25 lab=TAIL2}
C {lab_pin.sym} 380 300 0 0 {name=l26 lab=BIASP}
C {lab_pin.sym} 420 330 0 1 {name=l27 lab=SOURCE2}
C {lab_pin.sym} 420 300 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/rppd.sym} 800 300 0 0 {name=R3 w=1u l=309.27u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 800 270 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 800 330 0 1 {name=l30 lab=TAIL2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 300 0 0 {name=MP4 w=10u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l31 lab=SOURCE1}
C {lab_pin.sym} 1180 300 0 0 {name=l32 lab=INP}
C {lab_pin.sym} 1220 330 0 1 {name=l33 lab=FIRST}
C {lab_pin.sym} 1220 300 0 1 {name=l34 lab=SOURCE1}
T {Own wells, 320 um2 for offset} 1260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 300 0 0 {name=MP5 w=10u l=4u ng=1 m=8 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l35 lab=SOURCE2}
C {lab_pin.sym} 1580 300 0 0 {name=l36 lab=INN}
C {lab_pin.sym} 1620 330 0 1 {name=l37 lab=MIRROR}
C {lab_pin.sym} 1620 300 0 1 {name=l38 lab=SOURCE2}
C {sg13g2_pr/rppd.sym} 2000 300 0 0 {name=R4 w=1u l=386.65u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l39 lab=SOURCE1}
C {lab_pin.sym} 2000 330 0 1 {name=l40 lab=SOURCE2}
T {gm1 near 12.5 uS, no DC at balance} 2060 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MN4 w=2u l=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l41 lab=CASCODE2}
C {lab_pin.sym} -20 600 0 0 {name=l42 lab=MIRROR}
C {lab_pin.sym} 20 630 0 1 {name=l43 lab=LOAD2}
C {lab_pin.sym} 20 600 0 1 {name=l44 lab=VSS}
T {Long and degenerated, low gm for offset} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MN9 w=10u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=l45 lab=MIRROR}
C {lab_pin.sym} 380 600 0 0 {name=l46 lab=MIRROR}
C {lab_pin.sym} 420 630 0 1 {name=l47 lab=CASCODE2}
C {lab_pin.sym} 420 600 0 1 {name=l48 lab=VSS}
T {Self-cascode equalises the load drains} 460 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=R5 w=1u l=309.27u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l49 lab=LOAD2}
C {lab_pin.sym} 800 630 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MN5 w=2u l=10u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l51 lab=CASCODE1}
C {lab_pin.sym} 1180 600 0 0 {name=l52 lab=MIRROR}
C {lab_pin.sym} 1220 630 0 1 {name=l53 lab=LOAD1}
C {lab_pin.sym} 1220 600 0 1 {name=l54 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MN10 w=10u l=1u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l55 lab=FIRST}
C {lab_pin.sym} 1580 600 0 0 {name=l56 lab=MIRROR}
C {lab_pin.sym} 1620 630 0 1 {name=l57 lab=CASCODE1}
C {lab_pin.sym} 1620 600 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/rppd.sym} 2000 600 0 0 {name=R6 w=1u l=309.27u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l59 lab=LOAD1}
C {lab_pin.sym} 2000 630 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MN6 w=10u l=1u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l61 lab=OUT}
C {lab_pin.sym} -20 900 0 0 {name=l62 lab=FIRST}
C {lab_pin.sym} 20 930 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l64 lab=VSS}
T {gm2 near 490 uS, 40 times gm1} 60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 900 0 0 {name=MP6 w=2u l=10u ng=1 m=12 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 870 0 1 {name=l65 lab=TAIL3}
C {lab_pin.sym} 380 900 0 0 {name=l66 lab=BIASP}
C {lab_pin.sym} 420 930 0 1 {name=l67 lab=OUT}
C {lab_pin.sym} 420 900 0 1 {name=l68 lab=VDD}
T {Second-stage load, 30 uA} 460 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 900 0 0 {name=R7 w=1u l=25.52u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 800 930 0 1 {name=l70 lab=TAIL3}
C {sg13g2_pr/rppd.sym} 1200 900 0 0 {name=R8 w=1u l=30.68u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l71 lab=FIRST}
C {lab_pin.sym} 1200 930 0 1 {name=l72 lab=ZERO}
T {Four times 1/gm2, more costs gain margin} 1260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 900 0 0 {name=C1 w=45.4u l=45.4u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1600 870 0 1 {name=l73 lab=OUT}
C {lab_pin.sym} 1600 930 0 1 {name=l74 lab=ZERO}
T {3.1 pF, loop crossover near 1.3 MHz} 1660 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 900 0 0 {name=MP8 w=1.2u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 870 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1980 900 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 2020 930 0 1 {name=l77 lab=CLAMP}
C {lab_pin.sym} 2020 900 0 1 {name=l78 lab=VDD}
T {About 12 uA, also before the bias. At 3 uA the self-heating of Q1 stalled the solver at a mode edge, cold at 3.0 V} 2060 850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1200 0 0 {name=MN7 w=10u l=0.45u ng=1 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l79 lab=CLAMP}
C {lab_pin.sym} -20 1200 0 0 {name=l80 lab=CLAMP}
C {lab_pin.sym} 20 1230 0 1 {name=l81 lab=COPY}
C {lab_pin.sym} 20 1200 0 1 {name=l82 lab=VSS}
T {Vgs plus Vbe, 0.2 V under the working gate} 60 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 1200 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 420 1170 0 1 {name=l83 lab=COPY}
C {lab_pin.sym} 380 1200 0 0 {name=l84 lab=COPY}
C {lab_pin.sym} 420 1230 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l86 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1200 0 0 {name=MP9 w=10u l=0.45u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l87 lab=OUT}
C {lab_pin.sym} 780 1200 0 0 {name=l88 lab=CLAMP}
C {lab_pin.sym} 820 1230 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l90 lab=OUT}
T {Gate clamp, sinks the 30 uA load} 860 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1200 0 0 {name=MP7 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 1180 1200 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1220 1230 0 1 {name=l93 lab=RELEASE}
C {lab_pin.sym} 1220 1200 0 1 {name=l94 lab=VDD}
T {About 3 uA} 1260 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 1200 0 0 {name=MN8 w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 1170 0 1 {name=l95 lab=VDD}
C {lab_pin.sym} 1580 1200 0 0 {name=l96 lab=RELEASE}
C {lab_pin.sym} 1620 1230 0 1 {name=l97 lab=PRECHARGE}
C {lab_pin.sym} 1620 1200 0 1 {name=l98 lab=VSS}
T {Pre-charge, off once bias is present} 1660 1150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 1200 0 0 {name=R9 w=1u l=193.19u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 1 {name=l99 lab=PRECHARGE}
C {lab_pin.sym} 2000 1230 0 1 {name=l100 lab=OUT}
T {Limits the pre-charge current} 2060 1150 0 0 0.2 0.2 {}
