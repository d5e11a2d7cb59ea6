* sikbias unit matching, one mismatch sample a run

.include ../design/sikbias.spice

* Supplies from zero
vdd vdd 0 pwl(0 0 2u {vdd})
vcc vcc 0 pwl(0 0 0.5u {vcc})

* Mode high until 8 us, then low
vmode mode_drive 0 pwl(0 0 2u {vdd} 8u {vdd} 8.01u 0)
rmode mode_drive mode 1k

* Trim code 16, following VDD
vtrim trim_drive 0 pwl(0 0 2u {vdd})
rtrim4 trim_drive trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* Choke, next stage, RF termination and sense pin
.include loads.spice

* Unit collectors through ammeters
.include ammeters.spice
vcr xr cr 0

xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cr xr gate gate bl base0 coll sikbias_units

.options method=gear reltol=1e-4
.control
save i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vcr) i(vsense)
tran 10n 11u

* Average each unit over the last microsecond
let units = vector(10)
foreach unit 0 1 2 3 4 5 6 7 8 9
  meas tran unit_now avg i(vc$unit) from=7u to=8u
  let units[$unit] = unit_now
  echo "mismatch: unit $unit $&unit_now"
end
meas tran replica avg i(vcr) from=7u to=8u
meas tran sense avg i(vsense) from=7u to=8u

* Spread and offsets
let unit_avg = mean(units)
let sigma = sqrt(mean((units - unit_avg)^2)*10/9)
let sigma_pct = sigma/unit_avg*100
let replica_pct = (replica/unit_avg - 1)*100
let tracking_pct = (unit_avg/(10*sense) - 1)*100

* Two units that stay on, against the sense current in low mode
meas tran low0 avg i(vc0) from=10u to=11u
meas tran low1 avg i(vc1) from=10u to=11u
meas tran sense_low avg i(vsense) from=10u to=11u
let low_pct = ((low0 + low1)/2/(10*sense_low) - 1)*100

let unit_ma = unit_avg*1000
echo "unit_mean_ma = $&unit_ma"
echo "unit_sigma_pct = $&sigma_pct"
echo "replica_offset_pct = $&replica_pct"
echo "mean_vs_sense_pct = $&tracking_pct"
echo "mean_vs_sense_low_pct = $&low_pct"
.endc
.end
