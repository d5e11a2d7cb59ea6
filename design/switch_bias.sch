v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Switch bias} -1200 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -940 0 0 {name=p3 lab=PG}
C {opin.sym} -1200 -920 0 0 {name=p4 lab=PB}
C {opin.sym} -1200 -900 0 0 {name=p5 lab=NB}
C {opin.sym} -1200 -880 0 0 {name=p6 lab=NC}
T {Copy IREF} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=2u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=PG}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=NB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {A fortieth of a 40 um mirror device, about 0.6 uA at 27 C, so PG carries no switching load} 60 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=NB}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=NB}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
T {Pull-up reference} 260 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=PB}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=NB}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 320 -170 0 1 {name=l15 lab=PB}
C {lab_pin.sym} 320 -200 0 1 {name=l16 lab=VDD}
T {Pre-charge level, two Vgs} 560 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 620 -170 0 1 {name=l19 lab=NC}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l21 lab=NC}
C {lab_pin.sym} 580 0 0 0 {name=l22 lab=NC}
C {lab_pin.sym} 620 30 0 1 {name=l23 lab=N1}
C {lab_pin.sym} 620 0 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=N1}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=VSS}
T {MN3 sits on N1 as MN9 of a switch sits on SERIES, so its body effect matches} 660 140 0 0 0.2 0.2 {}
