Bias mirror ratio over supply

* build the chain at code 16
xcore vdd 0 re irefcore ptat_core
vprobe irefcore iref 0
xtrim vdd 0 re trim0 trim1 trim2 trim3 trim4 ptat_trim
xmirror vdd 0 iref isense ifeed iamp ifol pc feed_d pg bias_mirror
vdd vdd 0 {vdd}

* drive code 16 from the supply
rtrim0 0 trim0 1k
rtrim1 0 trim1 1k
rtrim2 0 trim2 1k
rtrim3 0 trim3 1k
rtrim4 drive4 trim4 1k
btrim4 drive4 0 v = v(vdd)

* load the outputs, with probes on the diode loads
vsense isense 0 1.0
vfeed ifeed 0 {vcc}
vamp iamp ampload 0
vfol ifol folload 0
xampload ampload ampload 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
xfolload folload folload 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* Add a 1 TOhm shunt at every node, because the first iteration from all
* zero reports a singular matrix inside the trim legs.
.options reltol=1e-4 rshunt=1e12

.control
* sweep the IFEED pin over its start-up range
dc vfeed 0 1.6 0.05
let feed = i(vfeed) * 1e6
let ifeed_0v0_ua = feed[0]
let ifeed_1v2_ua = feed[24]
let ifeed_1v6_ua = feed[32]
let ifeed_1v6_pct = 100 * (feed[32] / feed[24] - 1)
let ifeed_0v0_pct = 100 * (feed[0] / feed[24] - 1)
echo "ifeed_1v2_ua = $&ifeed_1v2_ua"
echo "ifeed_0v0_pct = $&ifeed_0v0_pct"
echo "ifeed_1v6_pct = $&ifeed_1v6_pct"

* sweep the ISENSE pin over its range
dc vsense 0.5 1.5 0.05
let sense = i(vsense) * 1e6
let isense_0v5_pct = 100 * (sense[0] / sense[10] - 1)
let isense_1v5_pct = 100 * (sense[20] / sense[10] - 1)
echo "isense_0v5_pct = $&isense_0v5_pct"
echo "isense_1v5_pct = $&isense_1v5_pct"

* sweep the supply from 3.0 to 3.6 V
dc vdd 3.0 3.6 0.05
let sense = i(vsense) * 1e6
let feed = i(vfeed) * 1e6
let amp = i(vamp) * 1e6
let fol = i(vfol) * 1e6
let reference = i(vprobe) * 1e6
let ratio = feed / sense
let supply = v(vdd)
print supply reference sense feed ratio amp fol > sweep.txt

* report both ends and the worst ratio
let last = length(ratio) - 1
let ratio_3v0 = ratio[0]
let ratio_3v6 = ratio[last]
let ratio_error_pct = 100 * vecmax(abs(ratio / 20 - 1))
let iref_3v0_ua = reference[0]
let iref_3v6_ua = reference[last]
let iref_supply_pct = 100 * (reference[last] / reference[0] - 1)
let ifeed_supply_pct = 100 * (feed[last] / feed[0] - 1)
let isense_3v3_ua = sense[6]
let ifeed_3v3_ua = feed[6]
let iamp_3v3_ua = amp[6]
let ifol_3v3_ua = fol[6]
let vamp_3v3 = v(iamp)[6]
echo "ratio_3v0 = $&ratio_3v0"
echo "ratio_3v6 = $&ratio_3v6"
echo "ratio_error_pct = $&ratio_error_pct"
echo "iref_3v0_ua = $&iref_3v0_ua"
echo "iref_3v6_ua = $&iref_3v6_ua"
echo "iref_supply_pct = $&iref_supply_pct"
echo "ifeed_supply_pct = $&ifeed_supply_pct"
echo "isense_3v3_ua = $&isense_3v3_ua"
echo "ifeed_3v3_ua = $&ifeed_3v3_ua"
echo "iamp_3v3_ua = $&iamp_3v3_ua"
echo "ifol_3v3_ua = $&ifol_3v3_ua"
echo "vamp_3v3 = $&vamp_3v3"

.endc
.end
