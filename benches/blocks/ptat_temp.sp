PTAT reference chain over temperature

* build the chain at code 16
xcore vdd 0 re irefcore ptat_core
vprobe irefcore iref 0
xtrim vdd 0 re trim0 trim1 trim2 trim3 trim4 ptat_trim
xmirror vdd 0 iref isense ifeed iamp ifol pc feed_d pg bias_mirror
vdd vdd 0 pwl(0 0 10u {vdd})

* drive code 16
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 drive4 trim4 1k
btrim4 drive4 0 v = v(vdd)

* load the outputs
vsense isense 0 1.0
vfeed ifeed 0 {vcc}
xampload iamp iamp 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xfolload ifol ifol 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* Add a 1 TOhm shunt at every node, because the first iteration from all
* zero reports a singular matrix inside the trim legs.
.options method=gear reltol=1e-4 rshunt=1e12

.control
* start from a supply ramp at each temperature
option temp=-40
tran 20n 20u
meas tran iref_m40 find i(vprobe) at=19.9u
meas tran isense_m40 find i(vsense) at=19.9u
let iref_m40_ua = iref_m40 * 1e6
let isense_m40_ua = isense_m40 * 1e6
let ptat_m40 = iref_m40_ua / (10 * 233.15 / 300.15)
echo "iref_m40_ua = $&iref_m40_ua"
echo "isense_m40_ua = $&isense_m40_ua"
echo "ptat_m40 = $&ptat_m40"

option temp=27
tran 20n 20u
meas tran iref_27 find i(vprobe) at=19.9u
meas tran isense_27 find i(vsense) at=19.9u
let iref_27_ua = iref_27 * 1e6
let isense_27_ua = isense_27 * 1e6
let ptat_27 = iref_27_ua / (10 * 300.15 / 300.15)
echo "iref_27_ua = $&iref_27_ua"
echo "isense_27_ua = $&isense_27_ua"
echo "ptat_27 = $&ptat_27"

option temp=85
tran 20n 20u
meas tran iref_85 find i(vprobe) at=19.9u
meas tran isense_85 find i(vsense) at=19.9u
let iref_85_ua = iref_85 * 1e6
let isense_85_ua = isense_85 * 1e6
let ptat_85 = iref_85_ua / (10 * 358.15 / 300.15)
echo "iref_85_ua = $&iref_85_ua"
echo "isense_85_ua = $&isense_85_ua"
echo "ptat_85 = $&ptat_85"

.endc
.end
