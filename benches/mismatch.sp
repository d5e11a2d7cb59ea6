* sikbias unit matching, high mode, one mismatch sample a run

.include ../design/sikbias.spice

* Supplies from zero
vdd vdd 0 pwl(0 0 2u {vdd})
vcc vcc 0 pwl(0 0 0.5u {vcc})

* Mode high and trim code 16, both following VDD
vmode mode_drive 0 pwl(0 0 2u {vdd})
rmode mode_drive mode 1k
rtrim4 mode_drive trim4 1k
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
tran 10n 8u

* Average each unit over the last microsecond
let units = vector(10)
foreach unit 0 1 2 3 4 5 6 7 8 9
  meas tran unit_now avg i(vc$unit) from=7u to=8u
  let units[$unit] = unit_now
end
meas tran replica avg i(vcr) from=7u to=8u
meas tran sense avg i(vsense) from=7u to=8u

* Spread and offsets
let unit_avg = mean(units)
let sigma = sqrt(mean((units - unit_avg)^2)*10/9)
let sigma_pct = sigma/unit_avg*100
let replica_pct = (replica/unit_avg - 1)*100
let tracking_pct = (unit_avg/(10*sense) - 1)*100

let unit_ma = unit_avg*1000
echo "unit_mean_ma = $&unit_ma"
echo "unit_sigma_pct = $&sigma_pct"
echo "replica_offset_pct = $&replica_pct"
echo "mean_vs_sense_pct = $&tracking_pct"
.endc
.end
