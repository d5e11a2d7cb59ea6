v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {RF coupling} -1200 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=RFIN}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=B}
C {iopin.sym} -1200 -940 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=18.2u l=18.2u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=B}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=RFIN}
T {About 0.5 pF, 160 ohm at 1.95 GHz} 60 -60 0 0 0.2 0.2 {}
T {Bottom plate on RFIN, so its substrate capacitance loads the 50 ohm side and not the base} 60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=0.5e-6 l=97.1e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l3 lab=RFIN}
C {lab_pin.sym} 600 30 0 0 {name=l4 lab=VSS}
T {DC return for RFIN, about 50 kOhm, ten in parallel across RFIN} 660 -60 0 0 0.2 0.2 {}
T {It drains what the mode edges push onto RFIN within about 70 ns, and adds 0.2 mS at RF} 660 -30 0 0 0.2 0.2 {}
