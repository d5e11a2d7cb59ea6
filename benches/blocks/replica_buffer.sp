Replica target buffer loop gain and collector low-pass

* Apply the supplies and the op-amp bias diode
vdd vdd 0 {vdd}
bamp vdd iamp i=10u*(temper+273.15)/300.15
xdiode iamp iamp 0 0 sg13_hv_nmos w=2u l=4u ng=1 m=4

* Collector sense at the lowest and highest DC level of COLL, 8.2 ohm choke
.param coll_level=1.118
vcoll sense 0 dc {coll_level} ac 0

* Replica feed node: its capacitance, no DC current
cx x 0 1p

* Break the buffer loop at its inverting input
vinj feedback xref dc 0 ac 1
* Tie the feed clamp's drain and the diverter to X and its gate to VDD, since this bench has no feed current
xload vdd 0 iamp sense x xref feedback x vdd x replica_load

.control
foreach level 1.118 1.2

* Open the buffer loop
  alterparam coll_level = $level
  reset
  op
  let offset_mv = (v(xref) - v(sense))*1000
  echo "coll_level_v = $level"
  echo "buffer_offset_mv = $&offset_mv"
  ac dec 40 1k 1g
  let loop = -v(xref)/v(feedback)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=crossover
  let margin = 180 + phase_cross
  let crossover_mhz = crossover/1e6
  echo "buffer_crossover_mhz = $&crossover_mhz"
  echo "buffer_pm_deg = $&margin"
end

* Low-pass from the collector sense at 1.95 GHz
alterparam coll_level = 1.118
reset
alter vinj acmag = 0
alter vcoll acmag = 1
ac lin 1 1.95g 1.95g
let sense_conductance_us = real(-i(vcoll))*1e6
let ripple_db = db(mag(v(xload.filtered)))
echo "sense_conductance_us = $&sense_conductance_us"
echo "ripple_db = $&ripple_db"
.endc
.end
