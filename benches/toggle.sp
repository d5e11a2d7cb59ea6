* sikbias mode re-toggle: MODE dropped and raised again after 0.5, 1.0, 1.5 and 2.0 us

.include ../design/sikbias.spice

* Supplies from zero
vdd vdd 0 pwl(0 0 10u {vdd})
vcc vcc 0 pwl(0 0 1u {vcc})

* Mode high through the ramp, then four short drops 6 us apart
vmode mode_drive 0 pwl(0 0 10u {vdd}
+ 20u {vdd} 20.01u 0 20.5u 0 20.51u {vdd}
+ 26u {vdd} 26.01u 0 27u 0 27.01u {vdd}
+ 32u {vdd} 32.01u 0 33.5u 0 33.51u {vdd}
+ 38u {vdd} 38.01u 0 40u 0 40.01u {vdd})
rmode mode_drive mode 1k

* Trim code, following VDD
.param code=16
vtrim4 trim4_drive 0 pwl(0 0 10u {vdd*(floor(code/16)-2*floor(code/32))})
vtrim3 trim3_drive 0 pwl(0 0 10u {vdd*(floor(code/8)-2*floor(code/16))})
vtrim2 trim2_drive 0 pwl(0 0 10u {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim1_drive 0 pwl(0 0 10u {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0_drive 0 pwl(0 0 10u {vdd*(code-2*floor(code/2))})
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* Choke, next stage, RF termination and sense pin
.include loads.spice

* Unit collectors through ammeters
.include ammeters.spice
vcr xr cr 0

xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cr xr gate gate bl base0 coll sikbias_units

.options method=gear reltol=1e-4
.control
save i(vc0) i(vc1) v(coll)
tran 10n 44u

* Peak collector voltage through every toggle
let win_toggles = time ge 19.9u
let coll_peak = vecmax(v(coll) * win_toggles)
echo "coll_peak_v = $&coll_peak"

* Units 0 and 1 through each toggle, against the high-mode value before the next one
let starts = vector(4)
let starts[0] = 20u
let starts[1] = 26u
let starts[2] = 32u
let starts[3] = 38u
let index = 0
while index lt 4
  let start = starts[index]
  let gap_us = 0.5*(index + 1)
  let stop = start + 5.9u
  let settle_from = start + 5u
  let window = (time ge start) * (time le stop)
  foreach unit 0 1
    let settled = 0
    meas tran settled avg i(vc$unit) from=$&settle_from to=$&stop
* Print a figure that fails when the settled value was not measured
    if settled eq 0
      echo "toggle_peak_pct = nan"
      echo "toggle_dip_pct = nan"
      let settled = 1
    end
    let peak = (vecmax(i(vc$unit) * window)/settled - 1)*100
    let dip = (vecmin(i(vc$unit) * window + (1 - window))/settled - 1)*100
    echo "toggle: gap $&gap_us us, unit $unit"
    echo "toggle_peak_pct = $&peak"
    echo "toggle_dip_pct = $&dip"
  end
  let index = index + 1
end
.endc
.end
