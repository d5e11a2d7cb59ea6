v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Replica ballast bypass} -1200 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=T}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=B}
T {Across the replica's ballasts, from their line end T to the replica base B. Above about 0.2 MHz it shunts the 34 kOhm ballast, whose divider with the base would otherwise set the servo gain as 1 / (1 + D / VT) of the ballast drop D. That holds the crossover between 0.7 and 2.1 MHz instead of 0.4 to 2.4 MHz} -1200 -900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 w=100u l=100u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=M}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=T}
C {sg13g2_pr/cap_cmim.sym} 400 0 0 0 {name=C2 w=100u l=100u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=M}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=T}
T {15 pF each. Bottom plates on T, which the switch holds low-ohmic} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R1 w=1u l=19.2u m=1 b=0 model=rppd body=VSS spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=M}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=B}
T {5 kOhm. Keep it, because with the base capacitance it restores the roll-off that the bare bypass removes, and without it the loop gain came back above unity near 30 MHz} 860 -60 0 0 0.2 0.2 {}
