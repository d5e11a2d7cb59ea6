* Model characterisation: follower gate at the working base line

vdd vdd 0 {vdd}
ibias vdd ibias {ifol_bias}
vgate gate 0 1.8
* Characterise the follower in high mode
xfollower vdd 0 gate bl ibias vdd follower

* Base line load, the array's base current
ibase bl 0 {base_current}

.control
set wr_singlescale
set wr_vecnames
dc vgate 0.5 3.0 1m
let vbl = v(bl)
wrdata follower_gate.txt vbl
.endc
.end
