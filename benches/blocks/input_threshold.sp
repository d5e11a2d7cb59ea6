input_threshold: MODE and TRIM input stages swept from 0 to VDD through 1 kOhm

* Supplies of their own, so each input's VDD current is read alone
vddm vddm 0 {vdd}
vddt vddt 0 {vdd}
vddb vddb 0 {vdd}

* Sweep MODE and TRIM0 together through their 1 kOhm, as a share of the supply
vshare share 0 0
edrive drive 0 share 0 {vdd}
rmode drive mode 1k
rtrim drive trim0 1k

* The eight unit switches that MODE drives in the macro
xswitch2 vddm 0 mode bl t2 pb nb nc unit_switch
xswitch3 vddm 0 mode bl t3 pb nb nc unit_switch
xswitch4 vddm 0 mode bl t4 pb nb nc unit_switch
xswitch5 vddm 0 mode bl t5 pb nb nc unit_switch
xswitch6 vddm 0 mode bl t6 pb nb nc unit_switch
xswitch7 vddm 0 mode bl t7 pb nb nc unit_switch
xswitch8 vddm 0 mode bl t8 pb nb nc unit_switch
xswitch9 vddm 0 mode bl t9 pb nb nc unit_switch

* Hold the base line at its working level and load each switch with its ballast
vbl bl 0 0.85
rt2 t2 0 68k
rt3 t3 0 68k
rt4 t4 0 68k
rt5 t5 0 68k
rt6 t6 0 68k
rt7 t7 0 68k
rt8 t8 0 68k
rt9 t9 0 68k

* Gate bias for the switches, from a copy of the mirror gate at 25 uA per 40 um device
xmpg pg pg vddb vddb sg13_hv_pmos w=40u l=2u ng=1 m=1
bpg pg 0 i=25u*(temper + 273.15)/300.15
xswbias vddb 0 pg pb nb nc switch_bias

* The trim ladder with TRIM0 swept and the other bits low
* RE sits at a level near the reference's, which the input stages do not see.
vre re 0 0.1
xtrim vddt 0 re trim0 0 0 0 0 ptat_trim

.options method=gear reltol=1e-4 rshunt=1e12

.control
set noaskquit
dc vshare 0 1 1m

* Threshold where the first inverter of each input crosses half the supply
let half = v(vddm)[0]/2
meas dc mode_threshold_v find v(mode) when v(xswitch2.enb)=half
meas dc trim_threshold_v find v(trim0) when v(xtrim.tb0)=half
if mode_threshold_v < 0.1 or trim_threshold_v < 0.1
  echo "input_threshold: no threshold found"
  quit 1
end

* VDD current at both rails, at the threshold and at 1.8 V
let idd_mode = -i(vddm)
let idd_trim = -i(vddt)
meas dc mode_idd_low_a find idd_mode at=0
meas dc mode_idd_high_a find idd_mode at=1
meas dc mode_idd_threshold_a find idd_mode when v(mode)=$&mode_threshold_v
meas dc mode_idd_1v8_a find idd_mode when v(mode)=1.8
meas dc trim_idd_low_a find idd_trim at=0
meas dc trim_idd_high_a find idd_trim at=1
meas dc trim_idd_threshold_a find idd_trim when v(trim0)=$&trim_threshold_v
meas dc trim_idd_1v8_a find idd_trim when v(trim0)=1.8
let mode_idd_low_ua = mode_idd_low_a*1e6
let mode_idd_high_ua = mode_idd_high_a*1e6
let mode_idd_threshold_ma = mode_idd_threshold_a*1e3
let mode_idd_1v8_ma = mode_idd_1v8_a*1e3
let trim_idd_low_ua = trim_idd_low_a*1e6
let trim_idd_high_ua = trim_idd_high_a*1e6
let trim_idd_threshold_ma = trim_idd_threshold_a*1e3
let trim_idd_1v8_ma = trim_idd_1v8_a*1e3

echo "mode_threshold_v = $&mode_threshold_v"
echo "mode_idd_low_ua = $&mode_idd_low_ua"
echo "mode_idd_high_ua = $&mode_idd_high_ua"
echo "mode_idd_threshold_ma = $&mode_idd_threshold_ma"
echo "mode_idd_1v8_ma = $&mode_idd_1v8_ma"
echo "trim_threshold_v = $&trim_threshold_v"
echo "trim_idd_low_ua = $&trim_idd_low_ua"
echo "trim_idd_high_ua = $&trim_idd_high_ua"
echo "trim_idd_threshold_ma = $&trim_idd_threshold_ma"
echo "trim_idd_1v8_ma = $&trim_idd_1v8_ma"
quit 0
.endc
.end
