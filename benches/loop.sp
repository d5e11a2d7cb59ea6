* sikbias servo loop gain, high and low mode

.include ../design/sikbias.spice

.param mode_on=1 vac=1 iac=0

* Supplies
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* Mode and trim code 16
vmode mode_drive 0 {mode_on*vdd}
rmode mode_drive mode 1k
vtrim trim_high 0 {vdd}
rtrim4 trim_high trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k

* Choke, next stage, RF termination and sense pin
.include loads.spice

* Loop broken between the op-amp output and the follower gate
vinj gate opout dc 0 ac {vac}
iinj 0 gate dc 0 ac {iac}

xdut vdd 0 vcc rfin mode trim0 trim1 trim2 trim3 trim4 isense
+ coll coll coll coll coll coll coll coll coll coll xr xr opout gate bl base0 coll sikbias_units

btemp tk 0 v=temper+273.15

* Start the operating point with X and XREF near the collectors, because without it gmin and source stepping fail in low mode at the fast corner,
* and with the base line and the follower gate near their levels, because without them the operating point failed at ss with bcs passives, -40 C and 3.0 V (with the drawn op-amp in the macro)
.nodeset v(xr)=1.19 v(xdut.xref)=1.19 v(bl)=0.88 v(gate)=1.7 v(opout)=1.7

* Solve the operating point at the tolerance of the transient decks
* At the default the drawn op-amp's operating point fails at ff with bcs passives and -40 C.
.options method=gear reltol=1e-4

.control
foreach mode 1 0

* Check the reference at this operating point
  alterparam mode_on = $mode
  alterparam vac = 1
  alterparam iac = 0
  reset
  op
  let iref_error = (i(vsense)/10/(10u*v(tk)/300.15) - 1)*100
  echo "iref_error_pct = $&iref_error"

* Voltage injection
  ac dec 40 1k 1g
  set voltage_plot = $curplot
  let loop_voltage = -v(opout)/v(gate)

* Current injection
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 40 1k 1g
  let loop_current = i(vinj)/(1 - i(vinj))
  let loop_voltage = {$voltage_plot}.loop_voltage

* Combined loop gain
  let loop = (loop_voltage*loop_current - 1)/(loop_voltage + loop_current + 2)
  let loop_mag = mag(loop)
  let loop_phase = cph(loop)*180/pi
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_cross find loop_phase at=crossover
  let margin = 180 + phase_cross
  let loop_dc = loop_mag[0]
  let sensitivity = vecmax(1/mag(1 + loop))
  let crossover_mhz = crossover/1e6
  let loop_db = db(loop)
  if $mode = 1
    wrdata loop_high.dat loop_db loop_phase
  else
    wrdata loop_low.dat loop_db loop_phase
  end

  echo "mode_high = $mode"
  echo "loop_dc_gain = $&loop_dc"
  echo "crossover_mhz = $&crossover_mhz"
  echo "pm_deg = $&margin"
  echo "sensitivity_peak = $&sensitivity"
end
.endc
.end
