array_mismatch: ten units and the replica from one base line

.param bl_start=0.65 bl_end=1.05

* Ramp the supplies from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vbl bl 0 pwl(0 0 1u {bl_start} 11u {bl_end})
vcc vcc 0 pwl(0 0 1u {vcc})
btemp temp 0 v=temper

* Hold every switch on, as for units 0 and 1 and the replica, which has one for each of its ballasts
xswitch0 vdd 0 vdd bl t0 pb nb nc unit_switch
xswitch1 vdd 0 vdd bl t1 pb nb nc unit_switch
xswitch2 vdd 0 vdd bl t2 pb nb nc unit_switch
xswitch3 vdd 0 vdd bl t3 pb nb nc unit_switch
xswitch4 vdd 0 vdd bl t4 pb nb nc unit_switch
xswitch5 vdd 0 vdd bl t5 pb nb nc unit_switch
xswitch6 vdd 0 vdd bl t6 pb nb nc unit_switch
xswitch7 vdd 0 vdd bl t7 pb nb nc unit_switch
xswitch8 vdd 0 vdd bl t8 pb nb nc unit_switch
xswitch9 vdd 0 vdd bl t9 pb nb nc unit_switch
xswitchr vdd 0 vdd bl tr pb nb nc unit_switch
xswitchr2 vdd 0 vdd bl tr pb nb nc unit_switch

* Sense every collector at VCC on its own source
xarray c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cr
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 tr
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 br 0 array_core

* Gate bias for the switches, from a copy of the mirror gate at 25 uA per 40 um device
xmpg pg pg vdd vdd sg13_hv_pmos w=40u l=2u ng=1 m=1
bpg pg 0 i=25u*(temper + 273.15)/300.15
xswbias vdd 0 pg pb nb nc switch_bias
vc0 vcc c0 0
vc1 vcc c1 0
vc2 vcc c2 0
vc3 vcc c3 0
vc4 vcc c4 0
vc5 vcc c5 0
vc6 vcc c6 0
vc7 vcc c7 0
vc8 vcc c8 0
vc9 vcc c9 0
vcr vcc cr 0

.save i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vcr) v(bl) v(temp)

* rshunt gives the floating gate nodes of the off switches a DC path, as the configuration does for the macro benches
.options rshunt=1e12

.control
set noaskquit

* Find the base line where the ten-unit mean is 1.00 mA x T/300 K, on a slow ramp
* Every run starts from zero with uic, because an operating point solved from
* zero bias gives singular-matrix warnings from the HBT self-heating node.
echo "array_mismatch: searching the base line"
tran 5n 11u uic
let target = 1m*(v(temp)[0] + 273.15)/300
let total = i(vc0) + i(vc1) + i(vc2) + i(vc3) + i(vc4) + i(vc5) + i(vc6) + i(vc7) + i(vc8) + i(vc9)
let mean_ramp = total/10
let vbase = 0
meas tran vbase find v(bl) when mean_ramp=$&target cross=1
if vbase < 0.66
  echo "base line search failed"
  quit 1
end
set base_line = "$&vbase"

* Hold the base line there and let every unit settle
alterparam bl_start=$base_line
alterparam bl_end=$base_line
reset
echo "array_mismatch: settling at $base_line V"
tran 5n 4u uic

* Average the ten unit currents and the replica, two units in parallel
let current = vector(10)
meas tran unit0 avg i(vc0) from=3.5u to=4u
let current[0] = unit0
meas tran unit1 avg i(vc1) from=3.5u to=4u
let current[1] = unit1
meas tran unit2 avg i(vc2) from=3.5u to=4u
let current[2] = unit2
meas tran unit3 avg i(vc3) from=3.5u to=4u
let current[3] = unit3
meas tran unit4 avg i(vc4) from=3.5u to=4u
let current[4] = unit4
meas tran unit5 avg i(vc5) from=3.5u to=4u
let current[5] = unit5
meas tran unit6 avg i(vc6) from=3.5u to=4u
let current[6] = unit6
meas tran unit7 avg i(vc7) from=3.5u to=4u
let current[7] = unit7
meas tran unit8 avg i(vc8) from=3.5u to=4u
let current[8] = unit8
meas tran unit9 avg i(vc9) from=3.5u to=4u
let current[9] = unit9
meas tran replica avg i(vcr) from=3.5u to=4u
let mean_unit = mean(current)
let spread = sqrt(mean((current - mean_unit)^2)*10/9)
let sigma_percent = 100*spread/mean_unit
let replica_percent = 100*(replica/2 - mean_unit)/mean_unit

* Report each unit and the spread
let index = 0
repeat 10
  let unit_ma = current[index]*1000
  echo "unit_current_ma_$&index = $&unit_ma"
  let index = index + 1
end
let replica_ma = replica*1000
let mean_ma = mean_unit*1000
echo "base_line_v = $base_line"
echo "replica_ma = $&replica_ma"
echo "unit_mean_ma = $&mean_ma"
echo "unit_sigma_percent = $&sigma_percent"
echo "replica_minus_mean_percent = $&replica_percent"
quit 0
.endc
.end
