PTAT reference chain over all trim codes

* build the chain
xcore vdd 0 re irefcore ptat_core
vprobe irefcore iref 0
xtrim vdd 0 re trim0 trim1 trim2 trim3 trim4 ptat_trim
xmirror vdd 0 iref isense ifeed iamp ifol pc feed_d pg bias_mirror
vdd vdd 0 {vdd}

* decode one swept code onto the trim pins
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k
vcode code 0 16
btrim0 drive0 0 v = {vdd} * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
btrim1 drive1 0 v = {vdd} * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
btrim2 drive2 0 v = {vdd} * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
btrim3 drive3 0 v = {vdd} * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
btrim4 drive4 0 v = {vdd} * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))

* load the outputs
vsense isense 0 1.0
vfeed ifeed 0 {vcc}
xampload iamp iamp 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xfolload ifol ifol 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* Add a 1 TOhm shunt at every node, because the first iteration from all
* zero reports a singular matrix inside the trim legs.
.options reltol=1e-4 rshunt=1e12

.control
* check that the operating point at code 16 finds the running state
op
let iref_op_ua = i(vprobe) * 1e6
echo "iref_op_ua = $&iref_op_ua"

* sweep the codes from a fresh operating point
dc vcode 0 31 1
let sense = i(vsense) * 1e6
let reference = i(vprobe) * 1e6
let code = v(code)
print code sense reference > sweep.txt

* report the ends and the steps
let step = 100 * (sense[1,31] - sense[0,30]) / sense[16]
let step_max_pct = vecmax(step)
let step_min_pct = vecmin(step)
let mid = sense[16]
let low_end = sense[0]
let high_end = sense[31]
let code0_pct = 100 * (low_end / mid - 1)
let code31_pct = 100 * (high_end / mid - 1)
let iref_mid = reference[16]
echo "iref_code16_ua = $&iref_mid"
echo "isense_code16_ua = $&mid"
echo "isense_code0_ua = $&low_end"
echo "isense_code31_ua = $&high_end"
echo "code0_pct = $&code0_pct"
echo "code31_pct = $&code31_pct"
echo "step_max_pct = $&step_max_pct"
echo "step_min_pct = $&step_min_pct"
.endc
.end
