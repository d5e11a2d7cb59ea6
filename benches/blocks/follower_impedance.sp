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
bfeed vdd x i=1m*late()

* Let the loop set the gate at DC and hold it still at AC
xamp vdd 0 x vcc out iamp servo_amp
lhold out gate 1e6
chold gate 0 1
vfollower vdd vddfollower 0
xfollower vddfollower 0 gate bl ifollower follower
iprobe 0 bl dc 0 ac 1

* Build the replica, tied to VCC through R_X
xrx x vcc 0 rppd w=4u l=4.35u m=1 b=0
xsr bl vdd tr 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xbr tr br 0 rppd w=0.5u l=116.8u m=1 b=0
xqr1 x br 0 0 npn13G2 Nx=1
xqr2 x br 0 0 npn13G2 Nx=1
xqr3 x br 0 0 npn13G2 Nx=1
xqr4 x br 0 0 npn13G2 Nx=1
xqr5 x br 0 0 npn13G2 Nx=1
xqr6 x br 0 0 npn13G2 Nx=1
xqr7 x br 0 0 npn13G2 Nx=1
xqr8 x br 0 0 npn13G2 Nx=1

* Hang ten units on the base line, units 2 to 9 on the mode line
.subckt unit bl coll enable
xs bl enable t 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xb t b 0 rppd w=0.5u l=116.8u m=1 b=0
xq1 coll b 0 0 npn13G2 Nx=1
xq2 coll b 0 0 npn13G2 Nx=1
xq3 coll b 0 0 npn13G2 Nx=1
xq4 coll b 0 0 npn13G2 Nx=1
xq5 coll b 0 0 npn13G2 Nx=1
xq6 coll b 0 0 npn13G2 Nx=1
xq7 coll b 0 0 npn13G2 Nx=1
xq8 coll b 0 0 npn13G2 Nx=1
.ends
xu0 bl coll vdd unit
xu1 bl coll vdd unit
xu2 bl coll mode unit
xu3 bl coll mode unit
xu4 bl coll mode unit
xu5 bl coll mode unit
xu6 bl coll mode unit
xu7 bl coll mode unit
xu8 bl coll mode unit
xu9 bl coll mode unit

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
