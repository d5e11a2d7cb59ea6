Servo loop with VCC held off for 10 us after VDD

* Ramp VDD, then hold VCC off until 20 us and ramp it in 1 us
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcc vcc 0 pwl(0 0 20u 0 21u {vcc})
vcoll coll 0 pwl(0 0 20u 0 21u {vcc})
vmode mode 0 dc {vdd} pwl(0 0 10u {vdd})

* Bring the PTAT bias up late in the ramp, as the reference starts near VDD = 2 V
.func late() {(temper+273.15)/300.15*min(1, max(0, (v(vdd)-2)/0.3))}
bamp vdd iamp i=10u*late()
bfollower vdd ifollower i=10u*late()
bfeed vdd x i=2m*late()

* Close the loop through the follower
xamp vdd 0 x vcc gate iamp servo_amp
xfollower vdd 0 gate bl ifollower vdd follower

* Build the array from its schematic, with R_X from X to VCC
xrx x vcc 0 rppd w=8e-6 l=3.42e-6 m=1 b=0
xarray coll coll coll coll coll coll coll coll coll coll x
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 tr
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 br 0 array_core

* Switch units 2 to 9 from the mode line, and hold units 0 and 1 and the replica on
xs0 vdd 0 vdd bl t0 pb nb nc unit_switch
xs1 vdd 0 vdd bl t1 pb nb nc unit_switch
xs2 vdd 0 mode bl t2 pb nb nc unit_switch
xs3 vdd 0 mode bl t3 pb nb nc unit_switch
xs4 vdd 0 mode bl t4 pb nb nc unit_switch
xs5 vdd 0 mode bl t5 pb nb nc unit_switch
xs6 vdd 0 mode bl t6 pb nb nc unit_switch
xs7 vdd 0 mode bl t7 pb nb nc unit_switch
xs8 vdd 0 mode bl t8 pb nb nc unit_switch
xs9 vdd 0 mode bl t9 pb nb nc unit_switch
xsr vdd 0 vdd bl tr pb nb nc unit_switch
xsr2 vdd 0 vdd bl tr pb nb nc unit_switch

* Gate bias for the switches, from a copy of the mirror gate at 25 uA per 40 um device
xmpg pg pg vdd vdd sg13_hv_pmos w=40u l=2u ng=1 m=1
bpg pg 0 i=25u*(temper + 273.15)/300.15
xswbias vdd 0 pg pb nb nc switch_bias

* rshunt gives the floating gate nodes of the off switches a DC path, as the configuration does for the macro benches
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(x) v(gate) i(vcoll)
tran 10n 40u 0 10n

* Read the gate while VCC is off and the units once it arrives
let unit = -i(vcoll)/10*1000
meas tran gate_off find v(gate) at=19.9u
meas tran peak max unit from=20u to=40u
meas tran xpeak max v(x) from=20u to=40u
meas tran final find unit at=39.9u
echo "gate_vcc_off_v = $&gate_off"
echo "unit_peak_ma = $&peak"
echo "x_peak_v = $&xpeak"
echo "unit_final_ma = $&final"
.endc
.end
