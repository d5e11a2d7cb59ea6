v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {RF coupling} -1200 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=B}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=B}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=RFIN}
T {About 0.5 pF, 160 ohm at 1.95 GHz} 60 -60 0 0 0.2 0.2 {}
T {Bottom plate on RFIN, so its substrate capacitance loads the 50 ohm side and not the base} 60 -30 0 0 0.2 0.2 {}
