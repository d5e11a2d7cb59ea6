* sikbias macro bench: supply ramp, high, low, high

.include ../design/sikbias.spice

* Supplies from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vcc vcc 0 pwl(0 0 1u {vcc})

* Mode: high through the ramp, low at 20 us, high at 30 us
vmode mode_drive 0 pwl(0 0 10u {vdd} 20u {vdd} 20.01u 0 30u 0 30.01u {vdd})
rmode mode_drive mode 1k

* Trim code 16
vtrim_high trim_high 0 pwl(0 0 10u {vdd})
rtrim4 trim_high trim4 1k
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

* Absolute temperature for the PTAT target
btemp tk 0 v=temper+273.15

.options method=gear reltol=1e-4
.control
save i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vcr) i(vdd) i(vcoll) v(coll) v(tk) i(vsense) v(vdd) v(mode)
tran 10n 40u

* Unit currents
let ion = (i(vc0)+i(vc1)+i(vc2)+i(vc3)+i(vc4)+i(vc5)+i(vc6)+i(vc7)+i(vc8)+i(vc9))/10
let ilow = (i(vc0)+i(vc1))/2
let target = 1e-3*v(tk)[0]/300.15

* Keep the waveforms for the datasheet plots
let unit_ma = ion*1000
let on_ma = ilow*1000
let unit0_ma = i(vc0)*1000
let unit1_ma = i(vc1)*1000
wrdata macro_wave.dat unit_ma on_ma v(vdd) v(mode) unit0_ma unit1_ma

* Finals of each mode
meas tran high_a avg ion from=19u to=19.9u
meas tran low_a avg ilow from=29u to=29.9u
meas tran high_b avg ion from=39u to=39.9u
meas tran supply_a avg i(vdd) from=19u to=19.9u
meas tran supply_low avg i(vdd) from=29u to=29.9u
meas tran array_high avg i(vcoll) from=19u to=19.9u
meas tran array_low avg i(vcoll) from=29u to=29.9u
let error_high = (high_a/target - 1)*100
let error_low = (low_a/target - 1)*100
let delta = (low_a/high_a - 1)*100
let idd = -supply_a*1000
let idd_low = -supply_low*1000
let icc_high = array_high*1000
let icc_low = array_low*1000
let unit_high = high_a*1000
let unit_low = low_a*1000

* Off units in low mode
let off_max = 0
foreach unit 2 3 4 5 6 7 8 9
  meas tran off_now avg i(vc$unit) from=29u to=29.9u
  let off_max = off_max gt abs(off_now) ? off_max : abs(off_now)
end
let off_ua = off_max*1e6

* Settling after the ramp and after each mode change
let dev_ramp = abs(ion - high_a)/high_a
let win_ramp = (time ge 10u) * (time le 19.9u)
let late_ramp = vecmax((dev_ramp gt 0.02) * win_ramp * time)
let settle_ramp = late_ramp gt 0 ? (late_ramp - 10u)*1e6 : 0
let dev_down = abs(ilow - low_a)/low_a
let win_down = (time ge 20u) * (time le 29.9u)
let late_down = vecmax((dev_down gt 0.02) * win_down * time)
let settle_down = late_down gt 0 ? (late_down - 20u)*1e6 : 0
let dev_up = abs(ion - high_b)/high_b
let win_up = (time ge 30u) * (time le 39.9u)
let late_up = vecmax((dev_up gt 0.02) * win_up * time)
let settle_up = late_up gt 0 ? (late_up - 30u)*1e6 : 0

* Peak collector voltage across both mode edges
let win_edges = (time ge 19.9u)
let vce_peak = vecmax(v(coll) * win_edges)

* Report
echo "unit_high_ma = $&unit_high"
echo "unit_low_ma = $&unit_low"
echo "unit_error_pct = $&error_high"
echo "unit_error_pct = $&error_low"
echo "mode_delta_pct = $&delta"
echo "settle_ramp_us = $&settle_ramp"
echo "settle_mode_us = $&settle_down"
echo "settle_mode_us = $&settle_up"
echo "idd_ma = $&idd"
echo "idd_high_ma = $&idd"
echo "idd_low_ma = $&idd_low"
echo "icc_high_ma = $&icc_high"
echo "icc_low_ma = $&icc_low"
echo "off_unit_ua = $&off_ua"
echo "vce_peak_v = $&vce_peak"

* Delay of the switched units from each MODE edge to half way between their settled currents
let iswitch = (i(vc2)+i(vc3)+i(vc4)+i(vc5)+i(vc6)+i(vc7)+i(vc8)+i(vc9))/8
meas tran switch_high avg iswitch from=19u to=19.9u
meas tran switch_low avg iswitch from=29u to=29.9u
meas tran switch_back avg iswitch from=39u to=39.9u
let half_off = (switch_high + switch_low)/2
let half_on = (switch_low + switch_back)/2
meas tran cross_off when iswitch=$&half_off fall=1 td=20u
meas tran cross_on when iswitch=$&half_on rise=1 td=30u
let delay_off = (cross_off - 20u)*1e6
let delay_on = (cross_on - 30u)*1e6
echo "mode_delay_us = $&delay_off"
echo "mode_delay_us = $&delay_on"

* Units 0 and 1 through each mode edge, against the value each settles to
let win_fall = (time ge 19.9u) * (time le 29.9u)
let win_rise = (time ge 29.9u) * (time le 39.9u)
foreach unit 0 1
  let settled_low = 0
  let settled_high = 0
  meas tran settled_low avg i(vc$unit) from=29u to=29.9u
  meas tran settled_high avg i(vc$unit) from=39u to=39.9u
  let peak_fall = (vecmax(i(vc$unit) * win_fall)/settled_low - 1)*100
  let dip_fall = (vecmin(i(vc$unit) * win_fall + (1 - win_fall))/settled_low - 1)*100
  let peak_rise = (vecmax(i(vc$unit) * win_rise)/settled_high - 1)*100
  let dip_rise = (vecmin(i(vc$unit) * win_rise + (1 - win_rise))/settled_high - 1)*100
  echo "edge_peak_pct = $&peak_fall"
  echo "edge_dip_pct = $&dip_fall"
  echo "edge_peak_pct = $&peak_rise"
  echo "edge_dip_pct = $&dip_rise"
end

.endc
.end
