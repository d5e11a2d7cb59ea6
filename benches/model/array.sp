* Model characterisation: replica against the units

vdd vdd 0 {vdd}
vmode mode 0 {mode_level}
vbl bl 0 0.9

* Switches, units 0 and 1 and the replica held on
xswitch0 vdd 0 vdd bl t0 pb nb nc unit_switch
xswitch1 vdd 0 vdd bl t1 pb nb nc unit_switch
xswitch2 vdd 0 mode bl t2 pb nb nc unit_switch
xswitch3 vdd 0 mode bl t3 pb nb nc unit_switch
xswitch4 vdd 0 mode bl t4 pb nb nc unit_switch
xswitch5 vdd 0 mode bl t5 pb nb nc unit_switch
xswitch6 vdd 0 mode bl t6 pb nb nc unit_switch
xswitch7 vdd 0 mode bl t7 pb nb nc unit_switch
xswitch8 vdd 0 mode bl t8 pb nb nc unit_switch
xswitch9 vdd 0 mode bl t9 pb nb nc unit_switch
xswitchr vdd 0 vdd bl tr pb nb nc unit_switch
xswitchr2 vdd 0 vdd bl tr pb nb nc unit_switch

* Array with an ammeter on every collector
xarray c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cr
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 tr
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 br 0 array_core

* Gate bias for the switches, from a copy of the mirror gate at 25 uA per 40 um device
xmpg pg pg vdd vdd sg13_hv_pmos w=40u l=2u ng=1 m=1
bpg pg 0 i=25u*(temper + 273.15)/300.15
xswbias vdd 0 pg pb nb nc switch_bias
vc0 coll c0 0
vc1 coll c1 0
vc2 coll c2 0
vc3 coll c3 0
vc4 coll c4 0
vc5 coll c5 0
vc6 coll c6 0
vc7 coll c7 0
vc8 coll c8 0
vc9 coll c9 0
vcr x cr 0

* Collectors at their DC level in this mode, the replica at X
vcoll coll 0 {coll_level}
vx x 0 {x_level}

* RF coupling at each unit base, RFIN terminated through a block
xcouple0 rfin b0 0 rf_couple
xcouple1 rfin b1 0 rf_couple
xcouple2 rfin b2 0 rf_couple
xcouple3 rfin b3 0 rf_couple
xcouple4 rfin b4 0 rf_couple
xcouple5 rfin b5 0 rf_couple
xcouple6 rfin b6 0 rf_couple
xcouple7 rfin b7 0 rf_couple
xcouple8 rfin b8 0 rf_couple
xcouple9 rfin b9 0 rf_couple
cin rfin rf_term 10p
rin rf_term 0 50

.control
set wr_singlescale
set wr_vecnames
dc vbl 0.7 1.1 1m
let replica = i(vcr)
let base = -i(vbl)
let u0 = i(vc0)
let u1 = i(vc1)
let u2 = i(vc2)
let u3 = i(vc3)
let u4 = i(vc4)
let u5 = i(vc5)
let u6 = i(vc6)
let u7 = i(vc7)
let u8 = i(vc8)
let u9 = i(vc9)
wrdata array_sweep.txt replica base u0 u1 u2 u3 u4 u5 u6 u7 u8 u9
.endc
.end
