v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -940 0 0 {name=p3 lab=EN}
C {iopin.sym} -1200 -920 0 0 {name=p4 lab=BL}
C {iopin.sym} -1200 -900 0 0 {name=p5 lab=T}
T {Unit switch} -1200 -1100 0 0 0.5 0.5 {}
T {Buffer EN} -40 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=ENB}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l5 lab=ENB}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=MP2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=ENB}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=ON}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l13 lab=ON}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 320 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
T {Drive the series gate} 560 -560 0 0 0.3 0.3 {}
T {Each gate stays low until the other gate is below about 0.8 V, so series and clamp never conduct together} 560 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=CLAMP}
C {lab_pin.sym} 620 -370 0 1 {name=l19 lab=SPU}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP4 l=60u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=SPU}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=ENB}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=SERIES}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VDD}
T {Weak pull-up, so T rises over about 500 ns and RFIN does not throw units 0 and 1} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN3 l=1u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=SERIES}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=VSS}
T {Slow pull-down spreads the switch's gate charge, to avoid a spike on BL} 660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MN4 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l29 lab=SERIES}
C {lab_pin.sym} 880 0 0 0 {name=l30 lab=CLAMP}
C {lab_pin.sym} 920 30 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 w=13.5u l=13.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l33 lab=SERIES}
C {lab_pin.sym} 1200 30 0 0 {name=l34 lab=VSS}
T {Sets the gate slope, slow enough that units 0 and 1 stay within 25% through a mode edge at ff with bcs passives and -40 C} 1260 -60 0 0 0.2 0.2 {}
T {Drive the clamp gate} 1460 -560 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MP5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 1480 -400 0 0 {name=l36 lab=SERIES}
C {lab_pin.sym} 1520 -370 0 1 {name=l37 lab=CPU}
C {lab_pin.sym} 1520 -400 0 1 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MP6 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l39 lab=CPU}
C {lab_pin.sym} 1480 -200 0 0 {name=l40 lab=ON}
C {lab_pin.sym} 1520 -170 0 1 {name=l41 lab=CLAMP}
C {lab_pin.sym} 1520 -200 0 1 {name=l42 lab=VDD}
T {Weak pull-up, so the clamp takes T down slowly after the series switch opens} 1560 -260 0 0 0.2 0.2 {}
T {Weak pull-down, so the clamp's channel charge drains to VSS and not onto T} 1560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN5 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l43 lab=CLAMP}
C {lab_pin.sym} 1480 0 0 0 {name=l44 lab=ON}
C {lab_pin.sym} 1520 30 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l47 lab=CLAMP}
C {lab_pin.sym} 1780 0 0 0 {name=l48 lab=SERIES}
C {lab_pin.sym} 1820 30 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l50 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C2 w=13.5u l=13.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l51 lab=CLAMP}
C {lab_pin.sym} 2100 30 0 0 {name=l52 lab=VSS}
T {Switches} 2360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -200 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l53 lab=BL}
C {lab_pin.sym} 2380 -200 0 0 {name=l54 lab=SERIES}
C {lab_pin.sym} 2420 -170 0 1 {name=l55 lab=T}
C {lab_pin.sym} 2420 -200 0 1 {name=l56 lab=VSS}
T {About 1 mV drop at the unit's base current} 2460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MN8 l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l57 lab=T}
T {Clamp on T and not on the base, so an off unit is held off through its ballast and its base floats at RF} 2460 40 0 0 0.2 0.2 {}
T {About 250 kOhm when on, so an off-going base falls over 200 ns or more} 2460 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 100 0 0 {name=l58 lab=CLAMP}
C {lab_pin.sym} 2420 130 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2420 100 0 1 {name=l60 lab=VSS}
