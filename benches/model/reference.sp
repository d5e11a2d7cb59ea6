* Model characterisation: reference, trim ladder and mirror

* Reference chain with a probe on IREF
xcore vdd 0 re irefcore ptat_core
vprobe irefcore iref 0
xtrim vdd 0 re trim0 trim1 trim2 trim3 trim4 ptat_trim
xmirror vdd 0 iref isense ifeed iamp ifol pc feed_d pg bias_mirror
vdd vdd 0 {vdd}

* Decode one swept code onto the trim pins
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k
vcode code 0 16
btrim0 drive0 0 v = v(vdd) * (floor(v(code) + 0.01) - 2 * floor(v(code) / 2 + 0.01))
btrim1 drive1 0 v = v(vdd) * (floor(v(code) / 2 + 0.01) - 2 * floor(v(code) / 4 + 0.01))
btrim2 drive2 0 v = v(vdd) * (floor(v(code) / 4 + 0.01) - 2 * floor(v(code) / 8 + 0.01))
btrim3 drive3 0 v = v(vdd) * (floor(v(code) / 8 + 0.01) - 2 * floor(v(code) / 16 + 0.01))
btrim4 drive4 0 v = v(vdd) * (floor(v(code) / 16 + 0.01) - 2 * floor(v(code) / 32 + 0.01))

* Hold the outputs at their working levels
vsense isense 0 1.0
vfeed ifeed 0 {x_level}
vamp iamp ampload 0
xampload ampload ampload 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* The follower's bias leg, as it sits in the macro
vfol ifol folload 0
xfolload folload folload 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

.control
set wr_singlescale
set wr_vecnames

* Sweep every code
dc vcode 0 31 1
let iref = i(vprobe)
let isense = i(vsense)
let ifeed = i(vfeed)
let iamp = i(vamp)
let ifol = i(vfol)
wrdata reference_codes.txt iref isense ifeed iamp ifol

* Sweep the temperature at code 16
dc temp -40 85 0.5
let iref = i(vprobe)
wrdata reference_temperature.txt iref

* Sweep the supply at code 16
dc vdd 3.0 3.6 0.05
let iref = i(vprobe)
wrdata reference_supply.txt iref
.endc
.end
