v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file rootname [abs_sym_path sikbias.sym]].spice)"
}
V {}
S {}
E {}
B 4 -120 -120 120 100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDD dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VSS dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VCC dir=inout}
B 5 137.5 -102.5 142.5 -97.5 {name=COLL dir=inout}
B 5 -142.5 -42.5 -137.5 -37.5 {name=RFIN dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=MODE dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=TRIM0 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=TRIM1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=TRIM2 dir=in}
B 5 -142.5 57.5 -137.5 62.5 {name=TRIM3 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=TRIM4 dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=ISENSE dir=out}
L 4 -140 -100 -120 -100 {}
T {VDD} -115 -106 0 0 0.2 0.2 {}
L 4 -140 -80 -120 -80 {}
T {VSS} -115 -86 0 0 0.2 0.2 {}
L 4 -140 -60 -120 -60 {}
T {VCC} -115 -66 0 0 0.2 0.2 {}
L 4 120 -100 140 -100 {}
T {COLL} 115 -106 0 1 0.2 0.2 {}
L 4 -140 -40 -120 -40 {}
T {RFIN} -115 -46 0 0 0.2 0.2 {}
L 4 -140 -20 -120 -20 {}
T {MODE} -115 -26 0 0 0.2 0.2 {}
L 4 -140 0 -120 0 {}
T {TRIM0} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
T {TRIM1} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
T {TRIM2} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
T {TRIM3} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
T {TRIM4} -115 74 0 0 0.2 0.2 {}
L 4 120 -80 140 -80 {}
T {ISENSE} 115 -86 0 1 0.2 0.2 {}
T {@symname} -40 -150 0 0 0.3 0.3 {}
T {@name} -40 105 0 0 0.2 0.2 {}
