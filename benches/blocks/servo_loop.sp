Servo loop gain and base-line impedance in a reduced loop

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

* Break the loop at the follower gate for injection
vamp vdd vddamp 0
xamp vddamp 0 x vcc out iamp servo_amp
vinject gate out dc 0 ac 0
iinject 0 gate dc 0 ac 0
vfollower vdd vddfollower 0
xfollower vddfollower 0 gate bl ifollower vdd follower
iprobe 0 bl dc 0 ac 0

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

* Start the operating point near the levels the supply ramp reaches, as the macro's loop deck does
.nodeset v(x)=1.2 v(gate)=1.66 v(out)=1.66 v(bl)=0.88
* rshunt gives the floating gate nodes of the off switches a DC path, as the configuration does for the macro benches
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(x) v(vcc) v(out) v(gate) v(bl) i(vcoll) i(vamp) i(vfollower) i(vinject)
+ @n.xamp.xmn6.nsg13_hv_nmos[gm] @c.xamp.xc1.c1[capacitance]

* Reach the operating point from a supply ramp
tran 20n 30u
let last = length(v(x))-1
let xend = v(x)[last]
let gateend = v(gate)[last]
echo "x_tran = $&xend"
echo "gate_tran = $&gateend"

* Check that the AC operating point is the one the ramp reached
op
let offset = (v(x)-v(vcc))*1000
let unit = -i(vcoll)*100
let ampsupply = i(vamp)*1e6
let followersupply = i(vfollower)*1000
set gm2 = $&@n.xamp.xmn6.nsg13_hv_nmos[gm]
set cc = $&@c.xamp.xc1.c1[capacitance]
echo "x_op = $&v(x)"
echo "gate_op = $&v(gate)"
echo "bl_op = $&v(bl)"
echo "offset_mv = $&offset"
echo "unit_ma_high = $&unit"
echo "amp_supply_ua = $&ampsupply"
echo "follower_ma = $&followersupply"

* Measure the high-mode loop gain by voltage and current injection
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 50 1k 300Meg
let tv = -v(out)/v(gate)
let amp = db(v(out)/v(x))
meas ac unity when amp=0
set voltageplot = $curplot
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 50 1k 300Meg
let ti = i(vinject)/(1-i(vinject))
let tv = {$voltageplot}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let phase = 180/pi*cph(loop)
let sens = 1/mag(1+loop)
meas ac crossover_high when loopdb=0
meas ac phase_high find phase at=crossover_high
let margin = 180+phase_high
meas ac peak_high max sens
alter @iinject[acmag]=0

* Take the gain margin over every frequency past -180 degrees
let beyond = phase lt -180
let worst = vecmax(loopdb*beyond-1000*(1-beyond))
let gainmargin = -worst
echo "crossover_high_hz = $&crossover_high"
echo "margin_high_deg = $&margin"
echo "gain_margin_high_db = $&gainmargin"
echo "sens_peak_high = $&peak_high"

* Derive gm1 from the op-amp unity-gain frequency and the Miller capacitor
let unity = {$voltageplot}.unity
let gm1 = 2*pi*unity*$cc
let ratio = $gm2/gm1
let gm1 = gm1*1e6
let gm2 = $gm2*1e6
echo "amp_unity_hz = $&unity"
echo "gm1_us = $&gm1"
echo "gm2_us = $&gm2"
echo "gm2_over_gm1 = $&ratio"

* Drive current into the base line with the loop closed
alter @iprobe[acmag]=1
ac dec 50 1k 5Meg
let z = mag(v(bl))
meas ac zmax max z
meas ac z5m find z at=4.99e6
echo "zbl_max_ohm = $&zmax"
echo "zbl_5mhz_ohm = $&z5m"
alter @iprobe[acmag]=0

* Switch to low mode
alter vmode dc=0
op
let unit = -i(vcoll)*500
echo "unit_ma_low = $&unit"

* Measure the low-mode loop gain by voltage and current injection
alter @vinject[acmag]=1
alter @iinject[acmag]=0
ac dec 50 1k 300Meg
let tv = -v(out)/v(gate)
let amp = db(v(out)/v(x))
meas ac unity when amp=0
set voltageplot = $curplot
alter @vinject[acmag]=0
alter @iinject[acmag]=1
ac dec 50 1k 300Meg
let ti = i(vinject)/(1-i(vinject))
let tv = {$voltageplot}.tv
let loop = (tv*ti-1)/(tv+ti+2)
let loopdb = db(loop)
let phase = 180/pi*cph(loop)
let sens = 1/mag(1+loop)
meas ac crossover_low when loopdb=0
meas ac phase_low find phase at=crossover_low
let margin = 180+phase_low
meas ac peak_low max sens
alter @iinject[acmag]=0

* Take the gain margin over every frequency past -180 degrees
let beyond = phase lt -180
let worst = vecmax(loopdb*beyond-1000*(1-beyond))
let gainmargin = -worst
echo "crossover_low_hz = $&crossover_low"
echo "margin_low_deg = $&margin"
echo "gain_margin_low_db = $&gainmargin"
echo "sens_peak_low = $&peak_low"
.endc
.end
