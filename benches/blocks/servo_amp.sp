Servo op-amp slew and clamp with the follower gate as load

* Apply the supplies and the PTAT bias
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}
bamp vdd iamp i=10u*(temper+273.15)/300.15
bfollower vdd ifollower i=10u*(temper+273.15)/300.15

* Step the input across the start-up range through 1 kOhm, 10 ns edges
vstep step 0 pwl(0 0.8 2u 0.8 2.01u 1.6 12u 1.6 12.01u 0.8)
rstep step inp 1k
xamp vdd 0 inp vcc gate iamp servo_amp
xfollower vdd 0 gate bl ifollower follower

.options method=gear reltol=1e-4
.control
save v(gate)
tran 5n 22u

* Time the middle half of each gate edge
meas tran low find v(gate) at=1.9u
meas tran high find v(gate) at=11.9u
let lower = low+0.25*(high-low)
let upper = low+0.75*(high-low)
meas tran rise1 when v(gate)=$&lower rise=1
meas tran rise2 when v(gate)=$&upper rise=1
meas tran fall1 when v(gate)=$&upper fall=1
meas tran fall2 when v(gate)=$&lower fall=1
let slewrise = (upper-lower)/(rise2-rise1)/1e6
let slewfall = (upper-lower)/(fall2-fall1)/1e6
echo "gate_low_v = $&low"
echo "gate_clamp_v = $&high"
echo "slew_rise_v_per_us = $&slewrise"
echo "slew_fall_v_per_us = $&slewfall"
.endc
.end
