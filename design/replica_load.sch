v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica collector load} -200 -340 0 0 0.4 0.4 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -220 0 0 {name=p3 lab=MODE}
C {iopin.sym} -200 -200 0 0 {name=p4 lab=X}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=VCC}
C {iopin.sym} -200 -160 0 0 {name=p6 lab=XR}
T {R_X} -20 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RX w=8e-6 l=4.35e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=VCC}
T {150 ohm at the replica's 2 mA: replica stage gain near 3, X at most 0.3 V above VCC before the loop acts} 40 -60 0 0 0.2 0.2 {}
T {Choke drop copy} 280 -100 0 0 0.3 0.3 {}
T {The replica's collector takes the drop that the choke's 8.2 ohm gives every unit that is on, 82 mV in high mode and 16 mV in low mode, so it runs at the units' VCE} 280 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RLOW w=40e-6 l=1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=X}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=SPLIT}
T {8.2 ohm, two units on, at the replica's 2 mA} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RHIGH w=20e-6 l=2.25e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=SPLIT}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=XR}
T {32.8 ohm more, ten units on} 640 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MLOW l=0.45u w=400u ng=40 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l7 lab=SPLIT}
C {lab_pin.sym} 880 0 0 0 {name=l8 lab=LOW}
C {lab_pin.sym} 920 30 0 1 {name=l9 lab=XR}
C {lab_pin.sym} 920 0 0 1 {name=l10 lab=VSS}
T {Shorts RHIGH in low mode; a few ohm, 0.1% of unit current} 960 -60 0 0 0.2 0.2 {}
T {Mode inverter} 1180 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -100 0 0 {name=MPINV l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -130 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 1180 -100 0 0 {name=l12 lab=MODE}
C {lab_pin.sym} 1220 -70 0 1 {name=l13 lab=LOW}
C {lab_pin.sym} 1220 -100 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 100 0 0 {name=MNINV l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 70 0 1 {name=l15 lab=LOW}
C {lab_pin.sym} 1180 100 0 0 {name=l16 lab=MODE}
C {lab_pin.sym} 1220 130 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 1220 100 0 1 {name=l18 lab=VSS}
