* array_core alone, unit matching at 1.00 mA a unit

* Collectors at VCC through the unit ammeters
vcoll coll 0 pwl(0 0 0.5u {vcc})
.include ammeters.spice
vcr coll cr 0

* Servo the base line so the replica carries two units' worth
* An ideal integrator and buffer stand in for the macro's loop, because a fixed base
* voltage holds the current at tt only. The buffer keeps the base currents out of the error.
.param servo_gain=0.2 replica_target=2m
bservo 0 control i = {servo_gain}*({replica_target} - i(vcr))
cservo control 0 1n
ebuffer bl 0 control 0 1

xarray c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cr
+ bl bl bl bl bl bl bl bl bl bl bl
+ b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 br 0 array_core

.options method=gear reltol=1e-4
.control
save i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vcr) v(bl)
echo "array: settling the base line"
tran 5n 8u uic

* Average each unit over the last microsecond
let units = vector(10)
foreach unit 0 1 2 3 4 5 6 7 8 9
  let unit_now = -1
  meas tran unit_now avg i(vc$unit) from=7u to=8u
  if unit_now lt 0
    echo "array: no current measured in unit $unit"
    quit 1
  end
  let units[$unit] = unit_now
end
meas tran replica avg i(vcr) from=7u to=8u
meas tran replica_early avg i(vcr) from=6u to=7u
meas tran base_line avg v(bl) from=7u to=8u

* Spread and settling
let unit_avg = mean(units)
let sigma_pct = sqrt(mean((units - unit_avg)^2)*10/9)/unit_avg*100
let settle_pct = abs(replica/replica_early - 1)*100
let unit_ma = unit_avg*1000
let replica_ma = replica*1000
echo "unit_mean_ma = $&unit_ma"
echo "replica_ma = $&replica_ma"
echo "replica_settle_pct = $&settle_pct"
echo "base_line_v = $&base_line"
echo "unit_sigma_pct = $&sigma_pct"
quit 0
.endc
.end
