switch_unit: one unit switched on and off through its unit_switch

.param bl_start=0.65 bl_end=1.05 en_on=1.5u en_off=20u

* Ramp the supplies from zero
vdd vdd 0 pwl(0 0 1u {vdd})
vcc vcc 0 pwl(0 0 1u {vcc})
vbl bl 0 pwl(0 0 1u {bl_start} 11u {bl_end})
btemp temp 0 v=temper

* Drive EN through 1 kOhm with 10 ns edges
ven drive 0 pwl(0 0 {en_on} 0 {en_on + 10n} {vdd} {en_off} {vdd} {en_off + 10n} 0)
ren drive en 1k

* Place unit 0 with its switch and coupling, and hold the other units off
xswitch vdd 0 en bl t0 pb nb nc unit_switch
xcouple rfin b0 0 rf_couple
rrfin rfin 0 50
xarray c0 vcc vcc vcc vcc vcc vcc vcc vcc vcc vcc
+ t0 0 0 0 0 0 0 0 0 0 0
+ b0 0 0 0 0 0 0 0 0 0 0 0 array_core

* Gate bias for the switches, from a copy of the mirror gate at 25 uA per 40 um device
xmpg pg pg vdd vdd sg13_hv_pmos w=40u l=2u ng=1 m=1
bpg pg 0 i=25u*(temper + 273.15)/300.15
xswbias vdd 0 pg pb nb nc switch_bias

* Feed the collector through the choke (Q of 15) and load it with the next stage
vsense coll c0 0
lchoke vcc choke 10n
rchoke choke coll 8.2
cblock coll load 10p
rload load 0 50

* rshunt gives the floating gate nodes of the off switches a DC path, as the configuration does for the macro benches
.options method=gear reltol=1e-4 rshunt=1e12
.save i(vsense) i(vbl) v(bl) v(c0) v(t0) v(b0) v(xswitch.series) v(xswitch.clamp) v(xswitch.enb) v(xswitch.tc) v(temp)

.control
set noaskquit

* Find the base line that gives 1.00 mA x T/300 K on a slow ramp
* Every run starts from zero with uic, because an operating point solved from
* zero bias gives singular-matrix warnings from the HBT self-heating node.
echo "switch_unit: searching the base line"
tran 5n 11u uic
let target = 1m*(v(temp)[0] + 273.15)/300
let vbase = 0
meas tran vbase find v(bl) when i(vsense)=$&target cross=1
if vbase < 0.66
  echo "base line search failed"
  quit 1
end
set base_line = "$&vbase"
echo "base line set to $base_line V for $&target A"

* Switch the unit on at 3 us and off at 6 us
alterparam bl_start=$base_line
alterparam bl_end=$base_line
alterparam en_on=3u
alterparam en_off=6u
reset
echo "switch_unit: switching the unit"
tran 0.5n 9u uic
meas tran ion avg i(vsense) from=5.5u to=5.95u
meas tran ioff avg i(vsense) from=8.5u to=8.95u
let low = 0.1*ion
let high = 0.9*ion
let settled = 0.98*ion
meas tran rise10 when i(vsense)=$&low rise=1 td=2.9u
meas tran rise90 when i(vsense)=$&high rise=1 td=2.9u
meas tran fall90 when i(vsense)=$&high fall=1 td=5.9u
meas tran fall10 when i(vsense)=$&low fall=1 td=5.9u
meas tran on98 when i(vsense)=$&settled rise=1 td=2.9u
meas tran off1ua when i(vsense)=1u fall=1 td=5.9u
meas tran ibase avg i(vbl) from=5.5u to=5.95u
meas tran ispike_on min i(vbl) from=2.9u to=5.5u
meas tran ispike_off min i(vbl) from=5.9u to=8.9u
meas tran top_on avg v(t0) from=5.5u to=5.95u
meas tran base_on avg v(b0) from=5.5u to=5.95u
meas tran collector_peak max v(c0) from=2.5u to=9u
meas tran base_peak_off max v(b0) from=7.5u to=9u

* Find the worst overlap of series and clamp drive
let vgs_series = v(xswitch.series) - v(t0)
* The clamp path conducts only while both its ENB switch and its CLAMP device are on
let vgs_break = v(xswitch.enb) - v(xswitch.tc)
let vgs_resistor = v(xswitch.clamp)
let vgs_clamp = (vgs_break + vgs_resistor - abs(vgs_break - vgs_resistor))/2
let overlap = (vgs_series + vgs_clamp - abs(vgs_series - vgs_clamp))/2
let overlap_peak = vecmax(overlap)

* Report
let on_ma = ion*1000
let off_ua = ioff*1e6
let rise_ns = (rise90 - rise10)*1e9
let fall_ns = (fall10 - fall90)*1e9
let on_delay_ns = (on98 - 3u)*1e9
let off_delay_ns = (off1ua - 6u)*1e9
let switch_drop_mv = ($base_line - top_on)*1000
let ballast_drop_mv = (top_on - base_on)*1000
let base_ua = -ibase*1e6
let spike_on_ua = -ispike_on*1e6
let spike_off_ua = -ispike_off*1e6
echo "base_line_v = $base_line"
echo "on_current_ma = $&on_ma"
echo "off_current_ua = $&off_ua"
echo "rise_10_90_ns = $&rise_ns"
echo "fall_90_10_ns = $&fall_ns"
echo "on_to_98_percent_ns = $&on_delay_ns"
echo "off_to_1ua_ns = $&off_delay_ns"
echo "switch_drop_mv = $&switch_drop_mv"
echo "ballast_drop_mv = $&ballast_drop_mv"
echo "base_line_current_ua = $&base_ua"
echo "base_line_peak_turn_on_ua = $&spike_on_ua"
echo "base_line_peak_turn_off_ua = $&spike_off_ua"
echo "switch_overlap_peak_v = $&overlap_peak"
echo "collector_peak_v = $&collector_peak"
echo "base_peak_off_v = $&base_peak_off"
quit 0
.endc
.end
