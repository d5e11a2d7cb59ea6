* sikbias base bias against RF drive at 1.95 GHz, high mode

.include ../design/sikbias.spice

.param level_dbm=-30
.param amplitude={sqrt(8*50*1m*pwr(10, level_dbm/10))}

* Supplies
vdd vdd 0 {vdd}
vcc vcc 0 {vcc}

* Mode high and trim code 16
vmode mode_drive 0 {vdd}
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

* RF source of 50 ohm through a block, at the available power level_dbm
vsource source 0 dc 0 sin(0 {amplitude} 1.95g)
rsource source source_block 50
csource source_block rf_pin 10p

xdut vdd 0 vcc rf_pin mode trim0 trim1 trim2 trim3 trim4 isense
+ c0 c1 c2 c3 c4 c5 c6 c7 c8 c9 cr xr gate gate bl base0 coll sikbias_units

btemp tk 0 v=temper+273.15

* The termination that loads.spice puts on rfin is left unconnected, so give it a path at DC as the sign-off configuration does.
.options method=gear reltol=1e-4 rshunt=1e12
.control
save v(base0) v(coll) i(vc0) i(vc1) i(vc2) i(vc3) i(vc4) i(vc5) i(vc6) i(vc7) i(vc8) i(vc9) i(vsense) v(tk)

* Check the reference and the bias without drive
op
let iref_error = (i(vsense)/10/(10u*v(tk)/300.15) - 1)*100
let base_idle = v(base0)
set base_idle = "$&base_idle"
echo "iref_error_pct = $&iref_error"
echo "base0_idle_v = $base_idle"
if abs(iref_error) gt 25
  echo "rf_drive: reference off its target at the operating point"
  quit 1
end

* Step the level, each from the operating point
* The last 100 ns give the figures, and the 100 ns before them show that the bias has settled.
foreach level -30 -25 -20 -15 -10 -5 0
  alterparam level_dbm = $level
  reset
  echo "rf_drive: $level dBm"
  tran 20p 500n 0 20p
  let unit = (i(vc0)+i(vc1)+i(vc2)+i(vc3)+i(vc4)+i(vc5)+i(vc6)+i(vc7)+i(vc8)+i(vc9))/10
  let base_dc = 0
  let unit_dc = 0
  meas tran base_dc avg v(base0) from=400n to=500n
  meas tran unit_dc avg unit from=400n to=500n
  meas tran unit_before avg unit from=300n to=400n
  meas tran coll_peak max v(coll) from=400n to=500n
  if unit_dc = 0
    echo "rf_drive: no average at $level dBm"
    quit 1
  end
  let base_shift = (base_dc - $base_idle)*1000
  let unit_ma = unit_dc*1000
  let unit_drift = (unit_dc/unit_before - 1)*100
  echo "level_dbm = $level"
  echo "base0_dc_v = $&base_dc"
  echo "base0_shift_mv = $&base_shift"
  echo "unit_mean_ma = $&unit_ma"
  echo "unit_drift_pct = $&unit_drift"
  echo "coll_peak_v = $&coll_peak"
end
quit 0
.endc
.end
