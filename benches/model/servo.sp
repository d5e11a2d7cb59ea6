* Model characterisation: servo op-amp offset

vdd vdd 0 {vdd}
ibias vdd iamp {iamp_bias}

* Inputs at the replica's level, the difference swept
vinn inn 0 {x_level}
vdiff inp inn 0
xamp vdd 0 inp inn out iamp servo_amp

* Follower gate load, with no DC path
cgate out 0 1p

.control
set wr_singlescale
set wr_vecnames
dc vdiff -20m 20m 20u
let vout = v(out)
wrdata servo_offset.txt vout
.endc
.end
