Follower open-loop output impedance at the base line

* Ramp the supplies, with the mode line on VDD
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vcc vcc 0 {vcc}
vcoll coll 0 {vcc}
vmode mode 0 dc {vdd} pwl(0 0 10u {vdd})

* Bring the PTAT bias up late in the ramp, as the reference starts near VDD = 2 V
.func late() {(temper+273.15)/300.15*min(1, max(0, (v(vdd)-2)/0.3))}
bamp vdd iamp i=10u*late()
bfollower vdd ifollower i=10u*late()
bfeed vdd x i=2m*late()

* Let the loop set the gate at DC and hold it still at AC
xamp vdd 0 x vcc out iamp servo_amp
lhold out gate 1e6
chold gate 0 1
vfollower vdd vddfollower 0
xfollower vddfollower 0 gate bl ifollower mode follower
iprobe 0 bl dc 0 ac 1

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
.options rshunt=1e12

.control
save v(bl) i(vfollower) @n.xfollower.xmn1.nsg13_hv_nmos[gm] @n.xfollower.xmn1.nsg13_hv_nmos[gmb]

* Read the follower current and transconductance
op
let current = i(vfollower)*1000
let gm = (@n.xfollower.xmn1.nsg13_hv_nmos[gm]+@n.xfollower.xmn1.nsg13_hv_nmos[gmb])*1000
echo "follower_ma = $&current"
echo "gm_plus_gmb_ms = $&gm"

* Drive current into the base line, high mode
ac dec 50 1k 5Meg
let z = mag(v(bl))
meas ac zmax max z
meas ac z5m find z at=4.99e6
echo "zopen_max_ohm = $&zmax"
echo "zopen_5mhz_ohm = $&z5m"
.endc
.end
