v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Unit switch} -1200 -1100 0 0 0.5 0.5 {}
C {iopin.sym} -1200 -980 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1200 -960 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1200 -940 0 0 {name=p3 lab=EN}
C {iopin.sym} -1200 -920 0 0 {name=p4 lab=BL}
C {iopin.sym} -1200 -900 0 0 {name=p5 lab=T}
C {ipin.sym} -1200 -880 0 0 {name=p6 lab=PB}
C {ipin.sym} -1200 -860 0 0 {name=p7 lab=NB}
C {ipin.sym} -1200 -840 0 0 {name=p8 lab=NC}
T {PB and NB set the gate currents, NC the pre-charge level, all from switch_bias} -1200 -800 0 0 0.2 0.2 {}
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
T {Drive the series gate} 560 -760 0 0 0.3 0.3 {}
T {No edge of either switch is abrupt, whatever state the other edge left. While SERIES is up, MN6 sinks through the release sink as much as MP9 gives, so the clamp gate waits at its pre-charge level. When MODE returns during a fall, the clamp lets go at the release sink's rate while the series gate ramps up to T} 560 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MP4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l18 lab=ENB}
C {lab_pin.sym} 620 -370 0 1 {name=l19 lab=SEN}
C {lab_pin.sym} 620 -400 0 1 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP5 l=2u w=1.25u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=l21 lab=SEN}
C {lab_pin.sym} 580 -200 0 0 {name=l22 lab=PB}
C {lab_pin.sym} 620 -170 0 1 {name=l23 lab=SERIES}
C {lab_pin.sym} 620 -200 0 1 {name=l24 lab=VDD}
T {A copy of the PTAT bias into C1, so SERIES ramps at about 1.9 V/us, fast enough for the units that turn on to settle within 1.6 us at slow and slow enough to hold units 0 and 1 within 25% through a mode edge} 660 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MP6 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 1 {name=l25 lab=SEN}
C {lab_pin.sym} 880 -400 0 0 {name=l26 lab=PB}
C {lab_pin.sym} 920 -370 0 1 {name=l27 lab=PRE}
C {lab_pin.sym} 920 -400 0 1 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -200 0 0 {name=MN9 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l29 lab=PRE}
C {lab_pin.sym} 880 -200 0 0 {name=l30 lab=NC}
C {lab_pin.sym} 920 -170 0 1 {name=l31 lab=SERIES}
C {lab_pin.sym} 920 -200 0 1 {name=l32 lab=VSS}
T {Fast pre-charge, which MN9 cuts off as SERIES nears one Vgs, where MN7 starts to conduct, so the ramp starts without a dead time} 960 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN3 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l33 lab=SERIES}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=ENB}
C {lab_pin.sym} 620 30 0 1 {name=l35 lab=SDN}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MN10 l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l37 lab=SDN}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=NB}
C {lab_pin.sym} 620 230 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=VSS}
T {Falls about thirteen times faster than it rises, so the unit goes off soon after MODE and the clamp can start early} 660 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=C1 w=13.5u l=13.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l41 lab=SERIES}
C {lab_pin.sym} 1200 30 0 0 {name=l42 lab=VSS}
T {Drive the clamp gate} 1460 -760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -600 0 0 {name=MP7 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1480 -600 0 0 {name=l44 lab=SERIES}
C {lab_pin.sym} 1520 -570 0 1 {name=l45 lab=CPU}
C {lab_pin.sym} 1520 -600 0 1 {name=l46 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -400 0 0 {name=MP8 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -430 0 1 {name=l47 lab=CPU}
C {lab_pin.sym} 1480 -400 0 0 {name=l48 lab=ON}
C {lab_pin.sym} 1520 -370 0 1 {name=l49 lab=CEN}
C {lab_pin.sym} 1520 -400 0 1 {name=l50 lab=VDD}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MP9 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -230 0 1 {name=l51 lab=CEN}
C {lab_pin.sym} 1480 -200 0 0 {name=l52 lab=PB}
C {lab_pin.sym} 1520 -170 0 1 {name=l53 lab=CLAMP}
C {lab_pin.sym} 1520 -200 0 1 {name=l54 lab=VDD}
T {A quarter of the bias current into C2 and MN14 once the series switch is open, so the clamp gate rises over a few hundred ns and settles one Vgs up} 1560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3000 -400 0 0 {name=MP10 l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -430 0 1 {name=l101 lab=CEN}
C {lab_pin.sym} 2980 -400 0 0 {name=l102 lab=PB}
C {lab_pin.sym} 3020 -370 0 1 {name=l103 lab=CPRE}
C {lab_pin.sym} 3020 -400 0 1 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=MN13 l=8u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -230 0 1 {name=l105 lab=CPRE}
C {lab_pin.sym} 2980 -200 0 0 {name=l106 lab=NC}
C {lab_pin.sym} 3020 -170 0 1 {name=l107 lab=CLAMP}
C {lab_pin.sym} 3020 -200 0 1 {name=l108 lab=VSS}
T {Fast pre-charge of the clamp gate to about 0.5 V, below the level MN14 sets, cut off by MN13 as MP6 and MN9 do for SERIES, so the clamp starts soon after the series switch opens and an off-going base has settled within 2 us when cold} 3060 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 0 0 0 {name=MN14 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l109 lab=CD}
C {lab_pin.sym} 2980 0 0 0 {name=l110 lab=CD}
C {lab_pin.sym} 3020 30 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3020 0 0 1 {name=l112 lab=VSS}
T {Diode that stops the clamp gate at the level where MN11 sinks a set current, so the off-going base falls at a constant rate and its fall does not speed up late, when its coupling through RFIN would kick units 0 and 1} 3060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MN5 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l55 lab=CLAMP}
C {lab_pin.sym} 1480 0 0 0 {name=l56 lab=ON}
C {lab_pin.sym} 1520 30 0 1 {name=l57 lab=CDN}
C {lab_pin.sym} 1520 0 0 1 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MN12 l=4u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l59 lab=CDN}
C {lab_pin.sym} 1480 200 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 1520 230 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l62 lab=VSS}
T {Release sink, about 0.15 uA, so the clamp gate falls at about 0.4 V/us when MODE returns and the clamp current dies away over about 100 ns instead of stopping at once. A sink ten times larger gave units 0 and 1 +33% on a re-toggle 1 us after MODE fell} 1560 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=MN6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l63 lab=CLAMP}
C {lab_pin.sym} 1780 0 0 0 {name=l64 lab=SERIES}
C {lab_pin.sym} 1820 30 0 1 {name=l65 lab=CDN}
C {lab_pin.sym} 1820 0 0 1 {name=l66 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C2 w=13.5u l=13.5u m=1 model=cap_cmim spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l67 lab=CLAMP}
C {lab_pin.sym} 2100 30 0 0 {name=l68 lab=VSS}
T {Switches} 2360 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -200 0 0 {name=MN7 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l69 lab=BL}
C {lab_pin.sym} 2380 -200 0 0 {name=l70 lab=SERIES}
C {lab_pin.sym} 2420 -170 0 1 {name=l71 lab=T}
C {lab_pin.sym} 2420 -200 0 1 {name=l72 lab=VSS}
T {About 1 mV drop at the unit's base current} 2460 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 100 0 0 {name=MN8 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 70 0 1 {name=l73 lab=CLAMP}
C {lab_pin.sym} 2380 100 0 0 {name=l74 lab=ENB}
C {lab_pin.sym} 2420 130 0 1 {name=l75 lab=CD}
C {lab_pin.sym} 2420 100 0 1 {name=l76 lab=VSS}
T {Clamp on T and not on the base, so an off unit is held off through its ballast and its base floats at RF} 2460 240 0 0 0.2 0.2 {}
T {Opens when MODE returns, so the diode MN14 no longer drains the clamp gate and the gate then falls at the release sink's set rate alone} 2460 70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 300 0 0 {name=MN11 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 270 0 1 {name=l77 lab=T}
C {lab_pin.sym} 2380 300 0 0 {name=l78 lab=CLAMP}
C {lab_pin.sym} 2420 330 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2420 300 0 1 {name=l80 lab=VSS}
T {Mirrors MN14 at four times its current, so T and the off-going base fall at a set rate of about 1 V/us, and are down within about 1 us of the series switch opening whatever the base current} 2460 270 0 0 0.2 0.2 {}
