v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {replica collector load} -200 -340 0 0 0.4 0.4 {}
C {iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -240 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -220 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -200 -200 0 0 {name=p4 lab=SENSE}
C {iopin.sym} -200 -180 0 0 {name=p5 lab=X}
C {iopin.sym} -200 -160 0 0 {name=p6 lab=XREF}
C {ipin.sym} -200 -140 0 0 {name=p7 lab=FEEDBACK}
C {iopin.sym} -200 -100 0 0 {name=p8 lab=FEED}
C {ipin.sym} -200 -60 0 0 {name=p9 lab=PC}
C {iopin.sym} -200 -40 0 0 {name=p10 lab=FEEDDRAIN}
T {FEEDBACK is the buffer's inverting input, tied to XREF one level up so that a bench can break the buffer loop} -200 -120 0 0 0.2 0.2 {}
T {FEED takes IFEED from the bias mirror. PC is the gate of its output cascodes, and FEEDDRAIN their drain ahead of the isolation switch} -200 -80 0 0 0.2 0.2 {}
T {R_X} -20 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RX w=8e-6 l=3.42e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=XREF}
T {120 ohm at the replica's 2 mA: replica stage gain near 2.5, and X at most 0.24 V above XREF at 27 C before the loop acts} 40 -60 0 0 0.2 0.2 {}
T {Collector low-pass} 280 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RF w=0.5e-6 l=385e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=SENSE}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=FILTERED}
T {200 kOhm, 0.9% of the choke's 1.84 kOhm loss at 1.95 GHz; it carries no DC current} 340 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=CF w=36.5u l=36.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 -30 0 1 {name=l5 lab=FILTERED}
C {lab_pin.sym} 600 30 0 1 {name=l6 lab=VSS}
T {2 pF, 0.4 us, well inside the mode settling} 640 10 0 0 0.2 0.2 {}
T {Buffer bias} -20 200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MN1 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l7 lab=BIASP}
C {lab_pin.sym} -20 300 0 0 {name=l8 lab=IBIAS}
C {lab_pin.sym} 20 330 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l10 lab=VSS}
T {2.5 uA, gate on the op-amp's bias diode} 60 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MP1 w=2u l=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 280 300 0 0 {name=l12 lab=BIASP}
C {lab_pin.sym} 320 330 0 1 {name=l13 lab=BIASP}
C {lab_pin.sym} 320 300 0 1 {name=l14 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 300 0 0 {name=MP2 w=2u l=4u ng=1 m=6 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l15 lab=VDD}
C {lab_pin.sym} 580 300 0 0 {name=l16 lab=BIASP}
C {lab_pin.sym} 620 330 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 620 300 0 1 {name=l18 lab=VDD}
T {15 uA tail} 660 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 300 0 0 {name=MP3 w=2u l=4u ng=1 m=32 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 880 300 0 0 {name=l20 lab=BIASP}
C {lab_pin.sym} 920 330 0 1 {name=l21 lab=XREF}
C {lab_pin.sym} 920 300 0 1 {name=l22 lab=VDD}
T {80 uA pull-up, sources the R_X current of an op-amp offset up to 9.6 mV} 960 250 0 0 0.2 0.2 {}
T {Bias the buffer well above its load, because the replica's collector current swings X and XREF together through the buffer's output impedance, and X reaches the replica base through its collector-base capacitance. At 20 uA and a 30 MHz crossover that cost about 8 deg of servo margin cold with bcs passives} 960 280 0 0 0.2 0.2 {}
T {Buffer input stage} -20 500 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 600 0 0 {name=MP4 w=20u l=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l24 lab=FILTERED}
C {lab_pin.sym} 20 630 0 1 {name=l25 lab=FIRST}
C {lab_pin.sym} 20 600 0 1 {name=l26 lab=TAIL}
T {Offset moves only the replica's VCE, about 0.02% a millivolt} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=MP5 w=20u l=1u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 280 600 0 0 {name=l28 lab=FEEDBACK}
C {lab_pin.sym} 320 630 0 1 {name=l29 lab=MIRROR}
C {lab_pin.sym} 320 600 0 1 {name=l30 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MN2 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l31 lab=MIRROR}
C {lab_pin.sym} 580 600 0 0 {name=l32 lab=MIRROR}
C {lab_pin.sym} 620 630 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 620 600 0 1 {name=l34 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MN3 w=2u l=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l35 lab=FIRST}
C {lab_pin.sym} 880 600 0 0 {name=l36 lab=MIRROR}
C {lab_pin.sym} 920 630 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 920 600 0 1 {name=l38 lab=VSS}
T {Buffer output stage} -20 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 900 0 0 {name=MN4 w=10u l=0.45u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l39 lab=XREF}
C {lab_pin.sym} -20 900 0 0 {name=l40 lab=FIRST}
C {lab_pin.sym} 20 930 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 20 900 0 1 {name=l42 lab=VSS}
T {Sinks the R_X current that the feed clamp lets through while the replica is still off} 60 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=RZ w=1u l=38.5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l43 lab=FIRST}
C {lab_pin.sym} 300 930 0 0 {name=l44 lab=ZERO}
T {10 kOhm, above 1/gm of MN4 at its 20 uA} 340 910 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 900 0 0 {name=CC w=14.1u l=14.1u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l45 lab=XREF}
C {lab_pin.sym} 600 930 0 1 {name=l46 lab=ZERO}
T {0.3 pF, buffer unity gain near 50 MHz, so XREF stays low-ohmic at the servo crossover} 640 910 0 0 0.2 0.2 {}
T {Feed clamp} -20 1100 0 0 0.3 0.3 {}
T {MNS is a closed switch while the loop holds X on XREF. Before the loop closes it becomes a follower and holds X below XREF + RD x 12.5 uA, because IFEED x R_X alone reaches 0.4 V hot with wcs resistors at code 22} -20 1130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=MP6 w=2u l=4u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -20 1300 0 0 {name=l48 lab=BIASP}
C {lab_pin.sym} 20 1330 0 1 {name=l49 lab=CLAMPGATE}
C {lab_pin.sym} 20 1300 0 1 {name=l50 lab=VDD}
T {12.5 uA} 60 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 1300 0 0 {name=MNR w=2u l=0.45u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 1270 0 1 {name=l51 lab=CLAMPGATE}
C {lab_pin.sym} 280 1300 0 0 {name=l52 lab=CLAMPGATE}
C {lab_pin.sym} 320 1330 0 1 {name=l53 lab=CLAMPREF}
C {lab_pin.sym} 320 1300 0 1 {name=l54 lab=VSS}
T {Copy of MNS at 1/80 of its width, wide enough to leave MP6 headroom at 3.0 V} 360 1350 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 600 1300 0 0 {name=RD w=1u l=14u model=rhigh body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1270 0 1 {name=l55 lab=CLAMPREF}
C {lab_pin.sym} 600 1330 0 1 {name=l56 lab=XREF}
T {rhigh, whose falling TC keeps the clamp near 0.25 V while IFEED x R_X rises with T. The clamp so acts mainly hot} 640 1310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1300 0 0 {name=MNS w=160u l=0.45u ng=32 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1270 0 1 {name=l57 lab=FEED}
C {lab_pin.sym} 880 1300 0 0 {name=l58 lab=CLAMPGATE}
C {lab_pin.sym} 920 1330 0 1 {name=l59 lab=X}
C {lab_pin.sym} 920 1300 0 1 {name=l60 lab=VSS}
T {2 mA at twice the density of MNR} 960 1350 0 0 0.2 0.2 {}
T {Feed diverter} -20 1500 0 0 0.3 0.3 {}
T {While MNS holds X, the excess of IFEED goes to VSS here as the mirror output reaches the edge of the mirror cascodes' saturation. It keeps the 80 mirror outputs out of triode, whose recovery would make the units overshoot at start-up. It sits ahead of the isolation switch, which is still weak while VDD ramps. In operation the mirror output sits about 0.5 V or more below that edge} -20 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1700 0 0 {name=MPD w=80u l=0.45u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1670 0 1 {name=l61 lab=FEEDDRAIN}
C {lab_pin.sym} -20 1700 0 0 {name=l62 lab=PC}
C {lab_pin.sym} 20 1730 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 1700 0 1 {name=l64 lab=FEEDDRAIN}
T {Gate on PC, so it turns on where the mirror cascodes leave saturation} 60 1750 0 0 0.2 0.2 {}
