* sikbias base-line impedance, high mode

.include ../design/sikbias.spice

.param bl_ac=1 base_ac=0

* Supplies
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* Mode high and trim code 16
vmode mode_drive 0 {vdd}
rmode mode_drive mode 1k
rtrim4 mode_drive trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* Choke, next stage, RF termination and sense pin
.include loads.spice

* Test currents into the base line and into one unit base
ibl 0 bl dc 0 ac {bl_ac}
ibase 0 base0 dc 0 ac {base_ac}

xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense
+ coll coll coll coll coll coll coll coll coll coll xr xr gate gate bl base0 coll sikbias_units

btemp tk 0 v=temper+273.15

* Solve the operating point at the tolerance of the transient decks
* At the default the drawn op-amp's operating point fails at ff with bcs passives and -40 C.
.options method=gear reltol=1e-4

.control

* Check the reference at this operating point
op
let iref_error = (i(vsense)/10/(10u*v(tk)/300.15) - 1)*100
echo "iref_error_pct = $&iref_error"

* Base line, dense to 5 MHz
ac dec 100 1 5meg
let z_bl = mag(v(bl))
let z_max = vecmax(z_bl)
let z_5mhz = z_bl[length(z_bl)-1]
wrdata zbl_wave.dat z_bl
echo "z_max_ohm = $&z_max"
echo "z_5mhz_ohm = $&z_5mhz"

* Unit base, reported
alterparam bl_ac = 0
alterparam base_ac = 1
reset
ac dec 100 1 5meg
let z_base = mag(v(base0))
wrdata zbase_wave.dat z_base
let z_base_max = vecmax(z_base)/1000
let z_base_min = vecmin(z_base)/1000
echo "z_base_max_kohm = $&z_base_max"
echo "z_base_min_kohm = $&z_base_min"
.endc
.end
