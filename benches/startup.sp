* sikbias start-up from zero supply: ramps of 1 us, 10 us and 1 ms

.include ../design/sikbias.spice

.param ramp=1u

* VCC first, VDD ramps from 2 us
vdd vdd 0 pwl(0 0 2u 0 {2u+ramp} {vdd})
vcc vcc 0 pwl(0 0 0.5u {vcc})

* Mode high and the trim code, both following VDD
.param code=16
vmode mode_drive 0 pwl(0 0 2u 0 {2u+ramp} {vdd})
rmode mode_drive mode 1k
vtrim4 trim4_drive 0 pwl(0 0 2u 0 {2u+ramp} {vdd*(floor(code/16)-2*floor(code/32))})
vtrim3 trim3_drive 0 pwl(0 0 2u 0 {2u+ramp} {vdd*(floor(code/8)-2*floor(code/16))})
vtrim2 trim2_drive 0 pwl(0 0 2u 0 {2u+ramp} {vdd*(floor(code/4)-2*floor(code/8))})
vtrim1 trim1_drive 0 pwl(0 0 2u 0 {2u+ramp} {vdd*(floor(code/2)-2*floor(code/4))})
vtrim0 trim0_drive 0 pwl(0 0 2u 0 {2u+ramp} {vdd*(code-2*floor(code/2))})
rtrim4 trim4_drive trim4 1k
rtrim3 trim3_drive trim3 1k
rtrim2 trim2_drive trim2 1k
rtrim1 trim1_drive trim1 1k
rtrim0 trim0_drive trim0 1k

* Choke, next stage, RF termination and sense pin
.include loads.spice

xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense
+ coll coll coll coll coll coll coll coll coll coll xr xr gate gate bl base0 coll sikbias_units

btemp tk 0 v=temper+273.15

.options method=gear reltol=1e-4
.control
save i(vcoll) i(vcc) v(xr) v(tk) v(vdd)
let ramps = vector(3)
let ramps[0] = 1u
let ramps[1] = 10u
let ramps[2] = 1m
let index = 0
while index < 3
  let ramp_now = ramps[index]
  alterparam ramp = $&ramp_now
  reset
  let stop = ramp_now + 12u
  let step = stop/2000
* Cap the step at 100 ns, because larger steps stall the self-heating HBT model near VDD = 1.3 V on the 1 ms ramp
  let max_step = stop/1000 lt 100e-9 ? stop/1000 : 100e-9
  tran $&step $&stop 0 $&max_step

* VCC current while VDD is still at zero
  meas tran vcc_idle find i(vcc) at=1.9u
  let idle_ua = abs(vcc_idle)*1e6

* Unit current after the ramp
  let from = stop - 1u
  meas tran coll_end avg i(vcoll) from=$&from to=$&stop
  let target = 1e-3*v(tk)[0]/300.15
  let error = (coll_end/10/target - 1)*100

* Replica collector through the ramp
  let x_peak = vecmax(v(xr))

* Mean unit current at its peak, ten units on
  let unit_peak = vecmax(i(vcoll))/10*1000

* Keep each ramp's waveform for the datasheet
  let unit_ma = i(vcoll)/10*1000
  if index = 0
    wrdata startup_1us.dat unit_ma v(vdd)
  end
  if index = 1
    wrdata startup_10us.dat unit_ma v(vdd)
  end
  if index = 2
    wrdata startup_1ms.dat unit_ma v(vdd)
  end

  echo "ramp_us = $&ramp_now"
  echo "unit_error_pct = $&error"
  echo "x_peak_v = $&x_peak"
  echo "unit_peak_ma = $&unit_peak"
  echo "vcc_idle_ua = $&idle_ua"
  let index = index + 1
end
.endc
.end
