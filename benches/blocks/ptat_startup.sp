PTAT reference chain start-up

* build the chain at code 16, each block on its own supply probe
xcore vddcore 0 re irefcore ptat_core
vprobe irefcore iref 0
xtrim vddtrim 0 re trim0 trim1 trim2 trim3 trim4 ptat_trim
xmirror vddmirror 0 iref isense ifeed iamp ifol pc feed_d pg bias_mirror
.param ramp=10u
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcore vdd vddcore 0
vtrim vdd vddtrim 0
vmirror vdd vddmirror 0

* drive code 16 from the supply
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 vdd trim4 1k

* load the outputs
vsense isense 0 1.0
vfeed ifeed 0 {vcc}
vamp iamp ampload 0
vfol ifol folload 0
xampload ampload ampload 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xfolload folload folload 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* Add a 1 TOhm shunt at every node, because the first iteration from all
* zero reports a singular matrix inside the trim legs.
.options method=gear reltol=1e-4 rshunt=1e12
.save i(vprobe) i(vsense) i(vfeed) i(vamp) i(vfol) i(vdd) i(vcore) i(vtrim) i(vmirror) v(vdd) v(re) v(xcore.c2) v(xcore.b) v(xcore.n3) v(xcore.a)

.control
* ramp the supply in 10 us
tran 20n 30u
* report the final state
meas tran iref_end find i(vprobe) at=29.9u
let iref_10us_ua = iref_end * 1e6
let target = 0.9 * iref_end
meas tran t90_10us when i(vprobe)=target cross=1
meas tran vdd90_10us find v(vdd) when i(vprobe)=target cross=1
let settled_low = 0.98 * iref_end
let settled_high = 1.02 * iref_end
meas tran t98_10us when i(vprobe)=settled_low cross=last
meas tran peak_iref max i(vprobe)
let overshoot_10us_pct = 100 * (peak_iref / iref_end - 1)
let vce_q2 = v(xcore.c2) - v(re)
meas tran vce_q2_10us max vce_q2
meas tran vce_q1_10us max v(xcore.b)
meas tran vce_q3_10us max v(xcore.n3)
meas tran isense_end find i(vsense) at=29.9u
meas tran ifeed_end find i(vfeed) at=29.9u
meas tran iamp_end find i(vamp) at=29.9u
meas tran ifol_end find i(vfol) at=29.9u
meas tran idd_end find i(vdd) at=29.9u
meas tran icore_end find i(vcore) at=29.9u
meas tran itrim_end find i(vtrim) at=29.9u
meas tran imirror_end find i(vmirror) at=29.9u
let isense_ua = isense_end * 1e6
let ifeed_ua = ifeed_end * 1e6
let iamp_ua = iamp_end * 1e6
let ifol_ua = ifol_end * 1e6
let idd_total_ua = -idd_end * 1e6
let idd_core_ua = icore_end * 1e6
let idd_trim_ua = itrim_end * 1e6
let idd_mirror_ua = imirror_end * 1e6
let idd_overhead_ua = idd_total_ua - isense_ua - ifeed_ua - iamp_ua - ifol_ua
echo "iref_10us_ua = $&iref_10us_ua"
echo "vdd_at_90pct_10us = $&vdd90_10us"
echo "overshoot_10us_pct = $&overshoot_10us_pct"
echo "vce_q2_10us = $&vce_q2_10us"
echo "vce_q1_10us = $&vce_q1_10us"
echo "isense_ua = $&isense_ua"
echo "ifeed_ua = $&ifeed_ua"
echo "iamp_ua = $&iamp_ua"
echo "ifol_ua = $&ifol_ua"
echo "idd_total_ua = $&idd_total_ua"
echo "idd_core_ua = $&idd_core_ua"
echo "idd_trim_ua = $&idd_trim_ua"
echo "idd_mirror_ua = $&idd_mirror_ua"
echo "idd_overhead_ua = $&idd_overhead_ua"

* ramp the supply in 1 us
alterparam ramp=1u
reset
tran 20n 21u
meas tran iref_end1 find i(vprobe) at=20.9u
let iref_1us_ua = iref_end1 * 1e6
let target = 0.9 * iref_end1
meas tran t90_1us when i(vprobe)=target cross=1
meas tran vdd90_1us find v(vdd) when i(vprobe)=target cross=1
let settled_low = 0.98 * iref_end1
meas tran t98_1us when i(vprobe)=settled_low cross=last
meas tran peak_iref1 max i(vprobe)
let overshoot_1us_pct = 100 * (peak_iref1 / iref_end1 - 1)
let vce_q2 = v(xcore.c2) - v(re)
meas tran vce_q2_1us max vce_q2
meas tran vce_q1_1us max v(xcore.b)
meas tran vce_q3_1us max v(xcore.n3)
echo "iref_1us_ua = $&iref_1us_ua"
echo "vdd_at_90pct_1us = $&vdd90_1us"
echo "overshoot_1us_pct = $&overshoot_1us_pct"
echo "vce_q2_1us = $&vce_q2_1us"
echo "vce_q1_1us = $&vce_q1_1us"
.endc
.end
