v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Base-line follower} -1200 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -940 0 0 {name=p3 lab=G}
C {iopin.sym} -1200 -920 0 0 {name=p4 lab=BL}
C {iopin.sym} -1200 -900 0 0 {name=p5 lab=IBIAS}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 w=10u l=0.45u ng=1 m=400 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=G}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=BL}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {Moderate inversion, gm plus gmb near 60 mS} 60 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN2 w=5u l=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=IBIAS}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN3 w=5u l=1u ng=1 m=260 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=BL}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=IBIAS}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=VSS}
T {PTAT sink, 2.6 mA at 27 C, 3.1 mA at 85 C} 860 -50 0 0 0.2 0.2 {}
