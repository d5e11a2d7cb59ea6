PTAT reference chain trim code step

* build the reference chain
xcore vdd 0 re irefcore ptat_core
vprobe irefcore iref 0
xtrim vdd 0 re trim0 trim1 trim2 trim3 trim4 ptat_trim
xmirror vdd 0 iref isense ifeed iamp ifol pc feed_d pg bias_mirror
vdd vdd 0 pwl(0 0 10u {vdd})

* step the code from 15 to 16 at 20 us and back at 30 us, 10 ns edges
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k
blow drive0 0 v = v(vdd) * v(low)
bmid1 drive1 0 v = v(vdd) * v(low)
bmid2 drive2 0 v = v(vdd) * v(low)
bmid3 drive3 0 v = v(vdd) * v(low)
bhigh drive4 0 v = v(vdd) * (1 - v(low))
vlow low 0 pwl(0 1 20u 1 20.01u 0 30u 0 30.01u 1)

* load the outputs
vsense isense 0 1.0
vfeed ifeed 0 {vcc}
xampload iamp iamp 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xfolload ifol ifol 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* Add a 1 TOhm shunt at every node, because the first iteration from all
* zero reports a singular matrix inside the trim legs.
.options method=gear reltol=1e-4 rshunt=1e12
.save i(vprobe) i(vsense) v(vdd) v(low)

.control
tran 10n 40u
meas tran isense_15 find i(vsense) at=19.9u
meas tran isense_16 find i(vsense) at=29.9u
meas tran isense_back find i(vsense) at=39.9u
meas tran isense_up_max max i(vsense) from=20u to=30u
meas tran isense_up_min min i(vsense) from=20u to=30u
meas tran isense_down_max max i(vsense) from=30u to=40u
meas tran isense_down_min min i(vsense) from=30u to=40u

* settle within 0.2 % of the new code
let band_up = isense_16 * 0.998
let band_down = isense_15 * 1.002
meas tran settle_up when i(vsense)=band_up cross=last from=20u to=30u
meas tran settle_down when i(vsense)=band_down cross=last from=30u to=40u
let step_pct = 100 * (isense_16 / isense_15 - 1)
let return_pct = 100 * (isense_back / isense_15 - 1)
let up_overshoot_pct = 100 * (isense_up_max / isense_16 - 1)
let up_dip_pct = 100 * (isense_up_min / isense_15 - 1)
let down_dip_pct = 100 * (isense_down_min / isense_15 - 1)
let down_peak_pct = 100 * (isense_down_max / isense_16 - 1)
let settle_up_ns = (settle_up - 20u) * 1e9
let settle_down_ns = (settle_down - 30u) * 1e9
echo "step_pct = $&step_pct"
echo "return_pct = $&return_pct"
echo "up_overshoot_pct = $&up_overshoot_pct"
echo "up_dip_pct = $&up_dip_pct"
echo "down_peak_pct = $&down_peak_pct"
echo "down_dip_pct = $&down_dip_pct"
echo "settle_up_ns = $&settle_up_ns"
echo "settle_down_ns = $&settle_down_ns"
.endc
.end
