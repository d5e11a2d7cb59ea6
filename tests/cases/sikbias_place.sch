v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sikbias.sym} 0 0 0 0 {name=xbias}
C {lab_pin.sym} -140 -100 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -140 -80 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -140 -60 0 0 {name=l3 lab=VCC}
C {lab_pin.sym} -140 -40 0 0 {name=l4 lab=RFIN}
C {lab_pin.sym} -140 -20 0 0 {name=l5 lab=MODE}
C {lab_pin.sym} -140 0 0 0 {name=l6 lab=TRIM0}
C {lab_pin.sym} -140 20 0 0 {name=l7 lab=TRIM1}
C {lab_pin.sym} -140 40 0 0 {name=l8 lab=TRIM2}
C {lab_pin.sym} -140 60 0 0 {name=l9 lab=TRIM3}
C {lab_pin.sym} -140 80 0 0 {name=l10 lab=TRIM4}
C {lab_pin.sym} 140 -100 0 1 {name=l11 lab=COLL}
C {lab_pin.sym} 140 -80 0 1 {name=l12 lab=ISENSE}
