v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Base-line follower} -1200 -1100 0 0 0.5 0.5 {}
T {Super source follower. MP1 holds the current of MN1, and MP2 returns any change of it to BL, so the impedance of MN1 alone is divided by the local loop gain, about 40 at 5 MHz} -1200 -1060 0 0 0.2 0.2 {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -940 0 0 {name=p3 lab=G}
C {iopin.sym} -1200 -920 0 0 {name=p4 lab=BL}
C {iopin.sym} -1200 -900 0 0 {name=p5 lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=10u l=0.45u ng=1 m=100 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {0.5 mA from MP1, so 100 instead of 400 keeps it in moderate inversion} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 w=5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN3 w=5u l=1u ng=1 m=253 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {PTAT sink, 2.53 mA at 27 C, 3.0 mA at 85 C, trimmed by the 70 uA that the XREF buffer took} 860 -50 0 0 0.2 0.2 {}
T {Follower current} 0 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN4 w=5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=PBIAS}
C {lab_pin.sym} -20 300 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} 20 330 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l16 lab=VSS}
T {Copy of MN2, 10 uA} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 300 0 0 {name=MP3 w=4u l=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 380 300 0 0 {name=l18 lab=PBIAS}
C {lab_pin.sym} 420 330 0 1 {name=l19 lab=PBIAS}
C {lab_pin.sym} 420 300 0 1 {name=l20 lab=VDD}
T {PMOS diode, 10 uA} 460 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 300 0 0 {name=MP1 w=4u l=1u ng=1 m=50 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=PBIAS}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=D}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=VDD}
T {0.5 mA into D, enough gm in MN1 to hold the base-line pole near 580 MHz} 860 250 0 0 0.2 0.2 {}
T {Shunt source} 0 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP2 w=10u l=0.45u ng=1 m=100 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l26 lab=D}
C {lab_pin.sym} 20 630 0 1 {name=l27 lab=BL}
C {lab_pin.sym} 20 600 0 1 {name=l28 lab=VDD}
T {Carries the sink current less 0.5 mA, about 2.0 mA} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 600 0 0 {name=CD w=57.7u l=57.7u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 570 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 400 630 0 1 {name=l30 lab=D}
T {5 pF, local loop crossover near 220 MHz, under the base-line pole} 440 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 600 0 0 {name=MP4 w=0.3u l=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} 820 630 0 1 {name=l33 lab=D}
C {lab_pin.sym} 820 600 0 1 {name=l34 lab=VDD}
T {A few uA that hold MP2 off until IBIAS arrives. Without it D floated low on the 1 us ramp at fast, BL rose to 2 V and the units peaked at 2.9 mA} 860 550 0 0 0.2 0.2 {}
